"""sky130_cl7 against sky130_fd_sc_hd: both libraries' cells extracted by
Magic (R+C, the commands of signoff/pex.py) and run through one ngspice
bench.  Modules: config (pairs, corners, bench constants, paths), extract
(R+C netlists of our cells and of the kit cells), bench (decks, ngspice
runs, waveform measurements), report (Markdown), run (CLI:
`python -m compare.run`)."""

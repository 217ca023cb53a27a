"""DETFF study: the reference paper's flip-flop measurements redone in SKY130.

Reference: ../shared/reference/000_5ff60e062e4848f3.txt (section 4, Table 1;
0.24 um, 2.5 V, 100 MHz, PSPICE).  Here every flop is simulated in ngspice
on its Magic R+C netlist with the kit models.

Modules:
  spice     - corners, ngspice runner (parallel), waveform data and
              measurement helpers (crossings, averages, energy)
  flops     - which flops exist, their R+C netlists (ours via signoff.pex,
              the kit's dfxtp_1 extracted by Magic into build/study/kit/)
  stimulus  - clock / data / glitch PWL sources and the bench instances
  power     - measurements 1-5: power at activities, glitch power, timing, PDP
  maxfreq   - measurement 6: shift-register (paper Fig. 8) and toggle
              (Fig. 7) maximum data rates, internal latch sequences
  retention - measurement 7: lowest clock frequency that holds data
              (dynamic nodes), its dependence on gmin
  geometry  - measurement 8: transistor count and layout area
  plot      - PNG waveform plots written with the standard library only
  report    - the markdown report reports/detff_study.md
  check     - physical checks of a results file (CI: tests/test_study.py)
  run       - command line: python3 -m study.run [--quick] FLOP...

All simulation output goes to build/study/.
"""

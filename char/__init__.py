"""sky130_cl7 Liberty characterizer: ngspice on the Magic R+C netlists -> .lib.

Modules: config (corners, table axes, thresholds, time-step rule, state
screening), models (the kit's model library trimmed to the devices a
netlist uses), logic (function translation, sensitizing states,
unateness), spice (deck header, time steps, ngspice runs), comb
(side-input state selection, combinational arcs, pin capacitance,
leakage), flop (clock-to-Q, setup/hold, pulse width, leakage), liberty
(writer and reader), run (CLI), accuracy (the step rule against the fine
reference).  The files are checked against benches written apart from
these modules by signoff/libcheck.py.
"""

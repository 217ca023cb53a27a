"""sky130_cl7 Liberty characterizer: ngspice on the Magic R+C netlists -> .lib.

Modules: config (corners, table axes, thresholds), logic (function
translation, sensitization, unateness), spice (deck header, ngspice runs),
comb (combinational arcs, pin capacitance, leakage), flop (clock-to-Q,
setup/hold, pulse width), liberty (writer and reader), verify (off-grid
re-simulation check), run (CLI).
"""

# Liberty check

Written by `python3 -m signoff.libcheck --report` (`make lib-check`): each file's entries against the benches of `signoff/libsim.py` and `signoff/libsim_flop.py` (method and tolerances: `signoff/libcheck.py`).  Per entry kind, the entry closest to its limit: the file's value, the measured one, the interval the check allows and the share of the allowance used.

| file | entry | compared | closest to its limit | file | measured | allowed | used |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | clock-to-Q delay | 14 | detffs_1 CLK->Q rising_edge cell_fall | 0.3266 | 0.3334 | 0.3 .. 0.3667 ns | 20% |
| tt_025C_1v80 | delay | 184 | inv_2 A->Y cell_fall (worst of the states) | 0.1292 | 0.1342 | 0.1208 .. 0.1476 ns | 37% |
| tt_025C_1v80 | hold | 28 | detffm_1 hold_falling fall_constraint (CLK 1.5 ns, D fall 0.03 ns) | 191.6 | -198.4 | -208.4 .. 203.2 ps | 97% |
| tt_025C_1v80 | internal power | 200 | dff_1 CLK rise_power (Q unchanged) | -1.092 | -1.343 | -1.729 .. -0.9581 fJ | 65% |
| tt_025C_1v80 | leakage | 264 | detffs_1 leakage when !D & CLK | 9.12 | 12.69 | 8.212 .. 17.89 pW | 80% |
| tt_025C_1v80 | min pulse width | 8 | dff_1 CLK min_pulse_width_high (pulse width) | 86.67 | 84.66 | 74.66 .. 94.66 ps | 20% |
| tt_025C_1v80 | pin capacitance | 243 | detffm_1 D rise_capacitance | 12.24 | 12.04 | 10.84 .. 13.24 fF | 16% |
| tt_025C_1v80 | setup | 28 | dff_1 setup_rising fall_constraint (CLK 1.5 ns, D fall 0.03 ns) | 28.83 | 23.05 | 13.05 .. 33.05 ps | 58% |
| tt_025C_1v80 | timing sense | 99 | and2_1 A->X timing_sense | 1 | 1 | 1 .. 1 (-1, 0, 1: negative, non, positive_unate) | 0% |
| tt_025C_1v80 | transition | 198 | fatg_1 CIN->SUM fall_transition (worst of the states) | 0.1238 | 0.1182 | 0.1064 .. 0.1301 ns | 47% |
| ss_100C_1v60 | clock-to-Q delay | 14 | detffs_1 CLK->Q rising_edge cell_fall | 0.5117 | 0.5152 | 0.4637 .. 0.5667 ns | 7% |
| ss_100C_1v60 | delay | 184 | inv_2 A->Y cell_fall (worst of the states) | 0.1822 | 0.1878 | 0.169 .. 0.2066 ns | 30% |
| ss_100C_1v60 | hold | 28 | detffm_1 hold_falling fall_constraint (CLK 1.5 ns, D fall 0.03 ns) | 116.2 | -414.3 | -426.8 .. 128.6 ps | 98% |
| ss_100C_1v60 | internal power | 200 | dff_1 CLK rise_power (Q unchanged) | -0.7937 | -1.004 | -1.301 .. -0.7068 fJ | 71% |
| ss_100C_1v60 | leakage | 264 | dff_1 leakage when !D & CLK | 16.17 | 19.56 | 14.55 .. 25.24 pW | 68% |
| ss_100C_1v60 | min pulse width | 8 | dff_1 CLK min_pulse_width_low (pulse width) | 302.3 | 299.8 | 289.8 .. 309.8 ps | 26% |
| ss_100C_1v60 | pin capacitance | 243 | detffm_1 D rise_capacitance | 12.34 | 12.16 | 10.94 .. 13.37 fF | 15% |
| ss_100C_1v60 | setup | 28 | detffs_1 setup_rising fall_constraint (CLK 1.5 ns, D fall 0.03 ns) | -51.3 | -57.15 | -67.15 .. -47.15 ps | 59% |
| ss_100C_1v60 | timing sense | 99 | and2_1 A->X timing_sense | 1 | 1 | 1 .. 1 (-1, 0, 1: negative, non, positive_unate) | 0% |
| ss_100C_1v60 | transition | 198 | xnor2_1 A->Y fall_transition (worst of the states) | 0.1869 | 0.1797 | 0.1617 .. 0.1977 ns | 40% |
| ff_n40C_1v95 | clock-to-Q delay | 14 | dff_1 CLK->Q rising_edge cell_fall | 0.2865 | 0.2971 | 0.2674 .. 0.3268 ns | 36% |
| ff_n40C_1v95 | delay | 184 | xor2_1 A->X cell_rise (worst of the states) | 0.3507 | 0.3327 | 0.2995 .. 0.366 ns | 54% |
| ff_n40C_1v95 | hold | 28 | detffm_1 hold_falling fall_constraint (CLK 1.5 ns, D fall 0.03 ns) | 195.6 | -59.78 | -69.78 .. 207.1 ps | 96% |
| ff_n40C_1v95 | internal power | 200 | dff_1 CLK rise_power (Q unchanged) | -1.213 | -1.556 | -2.027 .. -1.085 fJ | 73% |
| ff_n40C_1v95 | leakage | 264 | detffs_1 leakage when !D & CLK | 18.34 | 24.4 | 16.5 .. 33.51 pW | 77% |
| ff_n40C_1v95 | min pulse width | 8 | dff_1 CLK min_pulse_width_low (pulse width) | 124.7 | 126.4 | 116.4 .. 136.4 ps | 18% |
| ff_n40C_1v95 | pin capacitance | 243 | inv_2 A rise_capacitance | 3.873 | 3.903 | 3.513 .. 4.294 fF | 8% |
| ff_n40C_1v95 | setup | 28 | detffs_1 setup_rising rise_constraint (CLK 1.5 ns, D rise 0.03 ns) | 401.5 | 395 | 383.2 .. 406.9 ps | 55% |
| ff_n40C_1v95 | timing sense | 99 | and2_1 A->X timing_sense | 1 | 1 | 1 .. 1 (-1, 0, 1: negative, non, positive_unate) | 0% |
| ff_n40C_1v95 | transition | 198 | detffp_1 CLK->Q rising_edge fall_transition | 0.05085 | 0.05409 | 0.04868 .. 0.0595 ns | 60% |

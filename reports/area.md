# Cell area beside sky130_fd_sc_hd

Measured from the cell boundaries of our GDS and the kit's LEF SIZE. Row height 2.38 um vs hd 2.72 um (0.875x for equal width). Made by `make reports`.

| cell | sites | width um | area um^2 | hd cell | hd area um^2 | ratio |
|---|---|---|---|---|---|---|
| sky130_cl7__inv_1 | 3 | 1.38 | 3.284 | inv_1 | 3.754 | 0.875 |
| sky130_cl7__inv_2 | 4 | 1.84 | 4.379 | inv_2 | 3.754 | 1.167 |
| sky130_cl7__inv_4 | 6 | 2.76 | 6.569 | inv_4 | 6.256 | 1.050 |
| sky130_cl7__buf_2 | 5 | 2.30 | 5.474 | buf_2 | 5.005 | 1.094 |
| sky130_cl7__buf_4 | 7 | 3.22 | 7.664 | buf_4 | 7.507 | 1.021 |
| sky130_cl7__tiehi_1 | 4 | 1.84 | 4.379 | conb_1 | 3.754 | 1.167 |
| sky130_cl7__tielo_1 | 3 | 1.38 | 3.284 | conb_1 | 3.754 | 0.875 |
| sky130_cl7__tap_1 | 1 | 0.46 | 1.095 | tapvpwrvgnd_1 | 1.251 | 0.875 |
| sky130_cl7__fill_1 | 1 | 0.46 | 1.095 | fill_1 | 1.251 | 0.875 |
| sky130_cl7__fill_2 | 2 | 0.92 | 2.190 | fill_2 | 2.502 | 0.875 |
| sky130_cl7__fill_4 | 4 | 1.84 | 4.379 | fill_4 | 5.005 | 0.875 |
| sky130_cl7__decap_4 | 4 | 1.84 | 4.379 | decap_4 | 5.005 | 0.875 |
| sky130_cl7__nand2_1 | 4 | 1.84 | 4.379 | nand2_1 | 3.754 | 1.167 |
| sky130_cl7__nor2_1 | 4 | 1.84 | 4.379 | nor2_1 | 3.754 | 1.167 |
| sky130_cl7__and2_1 | 5 | 2.30 | 5.474 | and2_1 | 6.256 | 0.875 |
| sky130_cl7__ha_1 | 10 | 4.60 | 10.948 | ha_1 | 12.512 | 0.875 |
| sky130_cl7__fa_1 | 17 | 7.82 | 18.612 | fa_1 | 20.019 | 0.930 |
| sky130_cl7__fa_2 | 19 | 8.74 | 20.801 | fa_2 | 22.522 | 0.924 |
| sky130_cl7__fatg_1 | 24 | 11.04 | 26.275 | - | - | - |
| sky130_cl7__maj3_1 | 9 | 4.14 | 9.853 | maj3_1 | 10.010 | 0.984 |
| sky130_cl7__xor2_1 | 7 | 3.22 | 7.664 | xor2_1 | 8.758 | 0.875 |
| sky130_cl7__xnor2_1 | 7 | 3.22 | 7.664 | xnor2_1 | 8.758 | 0.875 |
| sky130_cl7__cmp42_1 | 44 | 20.24 | 48.171 | 2 x fa_1 | 40.038 | 1.203 |
| sky130_cl7__detffs_1 | 17 | 7.82 | 18.612 | dfxtp_1 | 20.019 | 0.930 |
| sky130_cl7__detffm_1 | 26 | 11.96 | 28.465 | dfxtp_1 | 20.019 | 1.422 |
| sky130_cl7__detffp_1 | 29 | 13.34 | 31.749 | dfxtp_1 | 20.019 | 1.586 |
| sky130_cl7__dff_1 | 17 | 7.82 | 18.612 | dfxtp_1 | 20.019 | 0.930 |

* paper_original.sp - sky130_cl7__detffp_1: single-latch pulsed DETFF of the paper's Fig.3 (Ref.[7]) as read from the
* text, schematic level, SKY130 tt 25C 1.8V. Clock chain CLK->CLKB->CLK1->CLK1B (three inverters); data path
* D -nMOS(CLK)- m1 -nMOS(CLK1B)- X and D -nMOS(CLKB)- m2 -nMOS(CLK1)- X (CLK2 of the paper read as CLK1,
* the clock delayed by two inverters); latch X <-> XB, output inverter Q = !XB. All n 0.42/0.15, p 0.42-0.55/0.15.
* Result (tt): the two series nMOS never lift X above ~0.22 V (0.46 V with a feedback of L=1); Q stuck at 0 (7/16 bits match).
* Run: ngspice -b paper_original.sp ; bits sampled 0.9 half-periods after each edge (q<k> measures);
* expected Q = D bit of that edge (random sequence below in vd).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt p0 D CLK Q VGND VNB VPB VPWR
XC1n CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1p CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC2n CLK1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2p CLK1 CLKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC3n CLK1B CLK1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3p CLK1B CLK1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP1a m1 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1b X CLK1B m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2a m2 CLKB D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2b X CLK1 m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLn XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLp XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XFn X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFp X XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XOn Q XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOp Q XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends

.temp 25
.option scale=1.0u
vdd vpwr 0 1.8
vd d 0 pwl(0 0 3e-09 0 3.1e-09 0 5e-09 0 5.1e-09 1.8 7e-09 1.8 7.1e-09 0 9e-09 0 9.1e-09 1.8 1.1e-08 1.8 1.11e-08 1.8 1.3e-08 1.8 1.31e-08 1.8 1.5e-08 1.8 1.51e-08 1.8 1.7e-08 1.8 1.71e-08 0 1.9e-08 0 1.91e-08 0 2.1e-08 0 2.11e-08 1.8 2.3e-08 1.8 2.31e-08 0 2.5e-08 0 2.51e-08 1.8 2.7e-08 1.8 2.71e-08 1.8 2.9e-08 1.8 2.91e-08 0 3.1e-08 0 3.11e-08 1.8)
vc clk 0 pwl(0 0 2e-09 0 2.1e-09 1.8 4e-09 1.8 4.1e-09 0 6e-09 0 6.1e-09 1.8 8e-09 1.8 8.1e-09 0 1e-08 0 1.01e-08 1.8 1.2e-08 1.8 1.21e-08 0 1.4e-08 0 1.41e-08 1.8 1.6e-08 1.8 1.61e-08 0 1.8e-08 0 1.81e-08 1.8 2e-08 1.8 2.01e-08 0 2.2e-08 0 2.21e-08 1.8 2.4e-08 1.8 2.41e-08 0 2.6e-08 0 2.61e-08 1.8 2.8e-08 1.8 2.81e-08 0 3e-08 0 3.01e-08 1.8 3.2e-08 1.8 3.21e-08 0 3.4e-08 0 3.41e-08 1.8)
x1 d clk q 0 0 vpwr vpwr p0
cl q 0 5f
.tran 10p 3.4e-08
.control
run
meas tran q0 find v(q) at=3.7e-09
meas tran q1 find v(q) at=5.7e-09
meas tran q2 find v(q) at=7.7e-09
meas tran q3 find v(q) at=9.7e-09
meas tran q4 find v(q) at=1.17e-08
meas tran q5 find v(q) at=1.37e-08
meas tran q6 find v(q) at=1.57e-08
meas tran q7 find v(q) at=1.77e-08
meas tran q8 find v(q) at=1.97e-08
meas tran q9 find v(q) at=2.17e-08
meas tran q10 find v(q) at=2.37e-08
meas tran q11 find v(q) at=2.57e-08
meas tran q12 find v(q) at=2.77e-08
meas tran q13 find v(q) at=2.97e-08
meas tran q14 find v(q) at=3.17e-08
meas tran q15 find v(q) at=3.37e-08
meas tran mx_x max v(x1.x) from=1.5n to=3.4e-08
meas tran mn_x min v(x1.x) from=1.5n to=3.4e-08
meas tran mx_xb max v(x1.xb) from=1.5n to=3.4e-08
meas tran mn_xb min v(x1.xb) from=1.5n to=3.4e-08
meas tran mx_m1 max v(x1.m1) from=1.5n to=3.4e-08
meas tran mn_m1 min v(x1.m1) from=1.5n to=3.4e-08
meas tran mx_m2 max v(x1.m2) from=1.5n to=3.4e-08
meas tran mn_m2 min v(x1.m2) from=1.5n to=3.4e-08
.endc
.end

* sky130_cl7__detffp_1 : single-latch pulsed double-edge-triggered D flip-flop, Q = D at both CLK edges.
* Source: ../shared/reference/000_5ff60e062e4848f3.txt, Fig.3 (Ref.[7]; figure missing, read from the text):
*   a clock-delay chain makes delayed clocks; D is written into ONE latch only while CLK*CLK1B (after
*   the rising edge) or CLKB*CLK2 (after the falling edge) is high.  The paper writes through series
*   nMOS pairs; paper_original.sp shows that in SKY130 they never lift X above ~0.2-0.5 V.
* This cell keeps the single latch and the two clock-chain windows, computed once as a pulse
*   P = CLK*CLK1B + CLKB*CLK2 where CLKB*CLK2 = NOR(CLK, CLK1B) (CLK2 = !CLK1B), so neither window
*   waits for a fourth chain inverter:  N1 = NAND(CLK, CLK1B),  P = OAI21 = !(N1*(CLK + CLK1B)),
*   PB = !P.  Chain CLK -> CLKB -> CLK1 -> CLK1B (three inverters): the rising-edge window lasts
*   from CLK rising to CLK1B falling, the falling-edge window from CLK falling to CLK1B rising.
* D is written into X through one transmission gate (n P / p PB); the latch feedback is a clocked
*   inverter XB -> X, off while the pulse is high, so the write never fights it and the latch is
*   static outside the pulse.  Polarity: X = D, XB = !D, Q = !XB = D.   30 devices.
* Sizes (W/L um; nMOS nfet_01v8, pMOS pfet_01v8_hvt):
*   I1 0.42/0.15 n, 0.55/0.15 p.  Window widths are set by long channels in the chain:
*   I2 n 0.42/0.40 and I3 p 0.59/0.40 delay CLK1B rising (end of the falling-edge window: its P
*   rises through the two series OAI pMOS and needs the longer window); I2 p 0.55/0.25 and
*   I3 n 0.42/0.25 delay CLK1B falling (end of the rising-edge window).  L = 0.5 at W = 0.42 stops
*   the ss model (BSIM4 bin check), so 0.40 is the longest used.
*   NAND and OAI: nMOS 0.42, pMOS 0.59 (the widest pMOS the row allows).
*   Pulse inverter 0.62 / 0.59, TG nMOS 0.62 / pMOS 0.55 (write speed at ss).
*   Forward inverter, keeper 0.42 / 0.55 (light load on X, XB, P, PB).
*   Output inverter: two fingers 0.42 n / 0.59 p each (Q rise at ss within the 250 MHz check).
.subckt sky130_cl7__detffp_1 D CLK Q VGND VNB VPB VPWR
* clock-delay chain
XI1N CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1P CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XI2N CLK1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XI2P CLK1 CLKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.20
XI3N CLK1B CLK1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.20
XI3P CLK1B CLK1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.25
* N1 = NAND(CLK, CLK1B)
XA1N N1 CLK a1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA2N a1 CLK1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1P N1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XA2P N1 CLK1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
* pulse P = !(N1*(CLK + CLK1B))
XO1N P N1 om VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XO2N om CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XO3N om CLK1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XO1P P N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XO2P P CLK op VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XO3P op CLK1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XO4P P N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XO5P P CLK op2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XO6P op2 CLK1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
* PB = !P
XPN PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XPP PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
* write: transmission gate D -> X, open while the pulse is high
XTN X P D VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XTP X PB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* latch: forward inverter X -> XB, clocked feedback XB -> X (off while the pulse is high)
XFN XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XK1N X XB kn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK2N kn PB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK1P X XB kp VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XK2P kp P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* output inverter Q = !XB, two fingers
XON1 Q XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XON2 Q XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOP1 Q XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XOP2 Q XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
.ends

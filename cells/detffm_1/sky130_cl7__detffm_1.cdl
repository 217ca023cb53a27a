* sky130_cl7__detffm_1 : parallel double-edge-triggered D flip-flop, Q = D sampled
* at every CLK edge (rising and falling).
* Structure (the parallel DETFF of the reference paper's Fig. 1 / ref [6]): two
* static latches transparent on opposite clock phases and an output mux that
* always selects the latch that holds.  24 devices, CKB = !CLK made inside:
*   latch 1 : transmission gate D -> A1, open while CLK=1 (nMOS gate CLK, pMOS CKB)
*             inverter A1 -> B1; clocked-inverter feedback B1 -> A1, on while CLK=0
*   latch 2 : transmission gate D -> A2, open while CLK=0 (nMOS gate CKB, pMOS CLK)
*             inverter A2 -> B2; clocked-inverter feedback B2 -> A2, on while CLK=1
*   mux     : transmission gate B1 -> X open while CLK=0 (latch 1 holds),
*             transmission gate B2 -> X open while CLK=1 (latch 2 holds)
*   output  : inverter X -> Q  (A = D, B = !D, X = !D, Q = D)
* Transmission gates, not single-device passes: FLOW_NOTES probe found single
* nMOS/pMOS passes stop near 1.0 V at 1.8 V (no latch switching margin).
* Sizing: l=0.15 everywhere.  W = 0.42 (smallest nfet W extracted as nfet_01v8
* under areaid.sc, and the smallest combined-lib bin) for all internal devices:
* each drives one or two gates inside the cell; the feedback clocked inverters
* are off while their latch's input gate writes, so no ratio fight exists.
* Output inverter nMOS 0.52 / pMOS 0.59 (as inv_1, pMOS near the 0.595 row
* limit) since Q drives the external load.
.subckt sky130_cl7__detffm_1 D CLK Q VGND VNB VPB VPWR
* clock inverter CLK -> CKB
XN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP0 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
* latch 1 (transparent while CLK=1)
XN1 A1 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 A1 CKB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 B1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2 B1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XN3 A1 B1 N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 N3 CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 A1 B1 P3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 P3 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* latch 2 (transparent while CLK=0)
XN5 A2 CKB D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 A2 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN6 B2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP6 B2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XN7 A2 B2 N7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 N7 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 A2 B2 P7 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP8 P7 CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output mux: B1 while CLK=0, B2 while CLK=1
XN9 X CKB B1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 X CLK B1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN10 X CLK B2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP10 X CKB B2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter X -> Q
XN11 Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP11 Q X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
.ends

* sky130_cl7__dff_1 : rising-edge master-slave D flip-flop, Q = D sampled at CLK rise
* Circuit (20 devices), CKB = !CLK made once inside the cell:
*   master  : transmission gate D -> M, on while CLK=0 (nMOS gate CKB, pMOS gate CLK)
*             inverter M -> MB; clocked inverter MB -> M (feedback), on while CLK=1
*   slave   : transmission gate MB -> S, on while CLK=1 (nMOS gate CLK, pMOS gate CKB)
*             inverter S -> SB; clocked inverter SB -> S (feedback), on while CLK=0
*   output  : inverter S -> Q  (S = !D, Q = D)
* Transmission gates, not single-device passes: FLOW_NOTES probe found single
* nMOS/pMOS passes stop near 1.0 V at 1.8 V, no margin for the latch inverters.
* Sizing: everything minimum-length l=0.15.  W = 0.42 (the smallest nfet W Magic
* extracts as nfet_01v8 under areaid.sc, and the smallest combined-lib bin) for
* the internal devices: they drive only one or two gates inside the cell.
* The feedback clocked inverters use 0.42 too: they are switched off while the
* opposite transmission gate writes the node, so no ratio fight exists.
* Output inverter: nMOS 0.52 / pMOS 0.59 (as inv_1, pMOS near the 0.595 row
* limit) because Q drives the external load.
* Slave inverter S -> SB (XN6/XP6): 0.52 / 0.59 as well: in the layout it shares
* one diffusion strip (and its VGND/VPWR contact) with the output inverter
* (Q | S | rails | S | SB), so it takes the strip's width; the larger SB
* drive only speeds up the slave feedback.
.subckt sky130_cl7__dff_1 D CLK Q VGND VNB VPB VPWR
* clock inverter CLK -> CKB
XN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master transmission gate D -> M (open while CLK=0)
XN1 M CKB D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 M CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master inverter M -> MB
XN2 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master feedback clocked inverter MB -> M (on while CLK=1)
XN3 M MB N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 N3 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 M MB P3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 P3 CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave transmission gate MB -> S (open while CLK=1)
XN5 S CLK MB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 S CKB MB VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave inverter S -> SB
XN6 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP6 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
* slave feedback clocked inverter SB -> S (on while CLK=0)
XN7 S SB N7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 N7 CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 S SB P7 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP8 P7 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter S -> Q
XN9 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP9 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
.ends

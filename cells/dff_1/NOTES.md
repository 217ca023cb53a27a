# sky130_cl7__dff_1 — rising-edge master-slave D flip-flop (baseline)

Status: **drawn** (`cells/dff_1/layout.py`, 17 sites, 20 devices); Magic and KLayout DRC 0 in the four contexts, netgen LVS match, R+C extraction and the random-data test (`signoff.sim_flop`, 80 bits at 250 MHz) pass at tt and ss — see Results.

## LibreCell lclayout attempts (each capped with `timeout 300`)
1. `timeout 300 /tmp/lcv2/bin/python layout/lclayout_run.py dff_1` (dijkstra
   router, default): placement in 11 columns (some split-gate columns), then the
   pathfinder router ran 1000 iterations, "Routing failed", "Failed to create
   layout"; exit 1 after 225 s.
2. `timeout 300 /tmp/lcv2/bin/python layout/lclayout_run.py dff_1 --router steiner`:
   ~455 routing iterations, killed by the timeout at 300 s (exit 124), no layout.
Why: 20 devices with 6 clock-gated devices whose n and p gates differ
(CLK/CKB); the row has only one li1 track between the diffusions, so the
router cannot find room for the split gate contacts and cross connections.

## Circuit (20 devices)
CLK inverter -> CKB; master: TG D->M (open CLK=0), inverter M->MB, clocked
inverter MB->M (on CLK=1); slave: TG MB->S (open CLK=1), inverter S->SB,
clocked inverter SB->S (on CLK=0); output inverter S->Q.  Transmission gates
(not single-device passes: FLOW_NOTES probe).  hd dfxtp_1 uses a similar
structure with more buffering.

## Sizing
All l=0.15.  Internal devices W=0.42 (min nfet extracted as nfet_01v8 under
areaid.sc; each drives 1-2 internal gates; feedback is switched off while the
TG writes, so no ratio fight).  Output inverter 0.52/0.59 like inv_1.

## Schematic simulation (signoff.sim_flop --netlist on the CDL)
tt: 80 random bits at 250 MHz (CLK 75% high), 160 Q checks, 0 mV off rail,
CLK->Q 207 ps; ss: 350 ps.  M and SB swing >= 1.8 V (tt).

## Floorplan worked out before the hand layout
With W=0.42 for the internal devices, two li1 tracks fit between the
diffusions (poly-licon centres y=0.985 and y=1.41: licon.14 0.19 to diff,
li1 spacing 0.255 between them), plus met1 on y=0.51, 0.985, 1.41, 1.87.
All gates can be shared n/p columns if the devices are grouped as
  clk inv  n CKB[CLK]GND            p CKB[CLK]VDD
  master   n GND[CLK]n3[MB]M[CKB]D  p D[CLK]M[MB]p3[CKB]VDD
  inv M    n GND[M]MB               p VDD[M]MB
  slave    n GND[CKB]n7[SB]S[CLK]MB p MB[CKB]S[SB]p7[CLK]VDD
  inv S,Q  n SB[S]GND[S]Q           p SB[S]VDD[S]Q
(5 diffusion islands, 10 gate columns): contact centres span
0.46*10 + 0.52*4 = 6.68 um, + 2*0.31 edges = 7.30 um -> 16 sites = 7.36 um,
area 17.52 um^2 = 0.875 x dfxtp_1 (20.02): exactly at the target, no slack.
The routing (M, MB, S, D each join an n contact and a p contact in
different columns) did not close in the time available.

## Results (R+C extracted, `signoff.run_all dff_1`)
| step | result |
|---|---|
| DRC Magic / KLayout, tap row, array, mirror, tap rows | 0 / 0 |
| LVS | match, 20 devices |
| sim tt (250 MHz, 80 bits, rising edges) | 160 checks pass, Q 1 mV off rail, CLK->Q 297 ps worst |
| sim ss | 160 checks pass, CLK->Q 508 ps worst |
| area | 17 sites, 18.61 um^2 = 0.93x dfxtp_1 |

# sky130_cl7__detffm_1 — parallel double-edge-triggered D flip-flop

Status: **drawn** (`cells/detffm_1/layout.py`, 26 sites, 24 devices); Magic and KLayout DRC 0 in the four contexts, netgen LVS match, R+C extraction and the random-data test (`signoff.sim_flop`, 80 bits at 250 MHz) pass at tt and ss — see Results.

## LibreCell lclayout attempts (each capped with `timeout 300`)
1. `timeout 300 /tmp/lcv2/bin/python layout/lclayout_run.py detffm_1`
   (dijkstra): placement found, router 1000 iterations, "Routing failed",
   exit 1 after 265 s.
2. `... layout/lclayout_run.py detffm_1 --router steiner`: ~392 iterations,
   killed by the timeout at 300 s (exit 124), no layout.
Why: 24 devices, 10 of them clock-gated with CLK on one type and CKB on the
other; one li1 track between the diffusions is not enough for lclayout.

## Circuit (24 devices) — the reference paper's Fig. 1 parallel structure (its ref [6] type)
CLK inverter -> CKB.  Latch 1: TG D->A1 open while CLK=1, inverter A1->B1,
clocked-inverter feedback B1->A1 on while CLK=0.  Latch 2: the same on the
other phase (A2, B2).  Output mux: TG B1->X open while CLK=0 (latch 1 holds),
TG B2->X open while CLK=1 (latch 2 holds); inverter X->Q.  Static: every
node is driven or held by a feedback loop in both phases.  The paper lists
20 devices for ref [6]; ours has 24 because both latches are static
(clocked-inverter feedback) and the mux is made of full transmission gates
(FLOW_NOTES: single-device passes lose ~0.8 V at 1.8 V).

## Sizing
l=0.15; internal W=0.42 (reasons as dff_1); output inverter 0.52/0.59.

## Schematic simulation (signoff.sim_flop --netlist on the CDL)
tt: 80 random bits on both edges at 250 MHz (a bit every 2 ns), 160 Q
checks, 1 mV off rail, CLK->Q 214 ps; ss 332 ps.  A1/A2 swing >= 1.8 V.
A copy whose mux selects the transparent latch fails (tests/test_sim_flop.py).

## Results (R+C extracted, `signoff.run_all detffm_1`)
| step | result |
|---|---|
| DRC Magic / KLayout, tap row, array, mirror, tap rows | 0 / 0 |
| LVS | match, 24 devices |
| sim tt (250 MHz, 80 bits, both edges) | 160 checks pass, Q 1 mV off rail, CLK->Q 416 ps worst |
| sim ss | 160 checks pass, Q 38 mV off rail, CLK->Q 642 ps worst |
| pin access | D 4 (li1 + its own met1 track), CLK 3 |
| area | 26 sites, 28.47 um^2 = 1.42x dfxtp_1 (the cost of two static latches and a full-TG mux) |

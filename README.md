# sky130_cl7

A dense SKY130 standard-cell library for pipelined multiplier blocks:
2.38 um rows (7 x 0.34 um met1 tracks), 0.46 um site, met1 VPWR/VGND rails
0.48 um, signal pins on li1, no taps inside cells (a separate `tap_1`),
`sky130_fd_pr__nfet_01v8` pull-downs and `sky130_fd_pr__pfet_01v8_hvt`
pull-ups.  Cell names are `sky130_cl7__<function>_<drive>`.

## Two commands

    make         # venv (.venv, pinned PyPI packages), every cell GDS, R+C netlist,
                 # LEF, Verilog, Liberty tt/ss/ff (our ngspice runs), reports
    make test    # sign-off loop on every cell (Magic + KLayout DRC in three
                 # contexts, netgen LVS, R+C extraction + ngspice at tt/ss/ff), then pytest

`.ci/run` runs `make test`: 2812 s (47 min) on 2 cores of this session's host (fresh clone,
`taskset -c 0,1`).  Issue 22's host ran the Liberty step 1.95x slower, where the same run would
take ~92 min: over the 60-minute budget.  The Liberty step (ngspice on every cell, tt/ss/ff,
the worst-state screening of issue 13) is 65% of it and is not shortened without fewer
simulations, a looser time step or not regenerating the files, which would loosen or skip a
check (breakdown and reasons in `reports/ci_time.md`, from `.ci/time_report.py`).
The machine needs the tools under `$PDK_ROOT`
(sky130A) and on PATH: magic, netgen, klayout, ngspice.  Everything else is
installed by `make` into `.venv`.

## Cells

| group | cells |
|---|---|
| row cells | inv_1, inv_2, inv_4, inv_8, buf_2, buf_4, buf_8, tiehi_1, tielo_1, tap_1, fill_1, fill_2, fill_4, decap_4 |
| gates | nand2_1, nand2_2, nor2_1, nor2_2, and2_1, or2_1, nand3_1, nand3_2, nor3_1, nor3_2, aoi21_1, oai21_1, aoi22_1, oai22_1, mux2_1 |
| arithmetic | ha_1, fa_1, fa_2 (mirror), fatg_1 (transmission gate), maj3_1, xor2_1, xor2_2, xnor2_1, cmp42_1 (4:2 compressor) |
| flip-flops | detffs_1 (semi-static DETFF, SKY130 variant, 16T), detffm_1 (parallel two-latch DETFF with mux, 24T), detffp_1 (single-latch pulsed DETFF, SKY130 variant, 33T), dff_1 (rising-edge master-slave, 20T) |

A cell joins the build when its folder has a `layout.py` (`cells/library.py` `built()`).
Areas beside sky130_fd_sc_hd: `reports/area.md`; layout method per cell: `reports/layout_method.md`.

## Other targets

    make signoff      # the sign-off loop alone
    make rc           # Magic R+C netlist of every cell (build/signoff/<cell>/<cell>.rc.spice)
    make lib          # Liberty tt/ss/ff into build/views/ (skipped when its input stamp matches)
    make lib-check    # build/views/*.lib against benches written apart from char/ (also run by make test)
    make update-views # copy regenerated LEF/Verilog/Liberty into views/ (make test checks they match)
    make platform     # OpenROAD-flow-scripts platform in build/platform/sky130_cl7
    make block        # the every-cell block through ORFS (timing repair at tt, ss and ff) and its
                      # DRC/LVS/STA on the routed parasitics (also run by make test)
    make mac          # the 8x8 MAC utilization sweep on sky130_cl7 and sky130_fd_sc_hd: reports/mac.md
                      # (make test routes, simulates and signs off one point, 65 %)
    make lclayout     # LibreCell lclayout on the inverters and buffers, for comparison
    make study        # the DETFF study (issue #5): reports/detff_study.md, plots in build/study/
    make datasheets   # docs/datasheets/<cell>.md + .png from the committed Liberty and GDS
    make compare      # reports/vs_hd.md: our cells beside sky130_fd_sc_hd (Magic R+C, same bench)

## Layout of the repository

| folder | what |
|---|---|
| `tech/template.py` | the row template and every SKY130 rule the generators use |
| `tech/lclayout_tech.py` | LibreCell lclayout technology file for the template |
| `cells/library.py` | the cell list: pins, function, kind, width |
| `cells/<cell>/` | hand-written CDL and the layout script of each cell |
| `layout/` | drawing module (`draw.py`), lclayout runner and post-processing, tap-row builder, GDS merge |
| `signoff/` | Magic/KLayout DRC, LVS, extraction, simulation, `run_all`; the Liberty check (`libcheck`, benches `libsim`, `libsim_flop`) |
| `views/` | LEF, Verilog, datasheet writers, LEF-vs-GDS check, pin-access counter, area table; committed LEF and Verilog |
| `char/` | our Liberty characterizer (ngspice on the R+C netlists) |
| `platform/`, `flow/` | ORFS platform files, platform assembler, every-cell block and its sign-off |
| `reports/` | tap spacing, pin access, area, layout method, comparison with hd (`vs_hd.md`) |
| `study/` | DETFF study benches (power, timing, max rate, retention) and report |
| `compare/` | bench against sky130_fd_sc_hd (reports/vs_hd.md) |
| `docs/datasheets/` | one page and layout picture per cell |
| `tests/` | pytest: bad input, tap spacing, damage tests; inputs we write in `tests/cases/` |

Build output goes to `build/` (ignored): `build/gds/<cell>.gds`, the merged
`build/gds/sky130_cl7.gds`, sign-off work in `build/signoff/<cell>/`.

## Views

- `views/sky130_cl7.lef`: macros written from the GDS (pins traced on li1, met1 rails, OBS).
- `views/sky130_cl7.tlef`: our SITE `unit` 0.46 x 2.38.  The full technology LEF the tools
  read (`build/views/sky130_cl7_full.tlef`) is made at build time from the kit's
  sky130_fd_sc_hd technology LEF with its SITE replaced; no kit file is committed.

- `views/sky130_cl7__tt_025C_1v80.lib`, `views/sky130_cl7__ss_100C_1v60.lib`,
  `views/sky130_cl7__ff_n40C_1v95.lib` (corners in `tech/corners.py`; ff is the hold corner
  of the block's sign-off): written by `char/` from ngspice runs on the Magic R+C netlists
  (method, axes and tolerances in each file's header).
  - Combinational arcs carry no `when`, so each table is the worst side-input state: every
    state of the other inputs that switches an output is simulated at five (transition,
    load) points (the four corners of the grid and the pin-capacitance point), and a greedy
    cover of the states within 2% of the worst there, for every output and table, is
    simulated on the whole grid (`char/comb.py` `select_states`; e.g. cmp42_1 X1: 6 of 16
    states).  Measured once against every state on the whole grid (cmp42_1 X1-CIN at tt),
    the tables stay within 2.1% of the worst state; with the previous single greedy cover
    of the (output, sense) pairs they were up to 50% below it.  The run prints the states
    per input.
  - Setup and hold are bisected independently, at least 10 halvings and on until the
    bracket is 2 ps or less (10 halvings alone left 5-11 ps at the 1.5 ns clock or D
    transitions, always on the late side: the off-diagonal check of issue 18 found the ss
    dff_1 setup at CLK 1.5 ns 9.9 ps above its measured value; the 0.03 / 0.03 ns entries
    at tt and ff keep their 10 halvings).  Where a hold would leave a setup + hold
    window narrower than one bisection step, the hold is raised to that bound and the run
    says so: a clean `make` raises 18 hold entries (detffs_1, detffm_1 and dff_1, mostly at
    the 1.5 ns clock transition), by up to 790 ps (`ss detffm_1: hold F D fall point 1,1
    raised -1271.2 -> -482.9 ps`).  Those entries are that bound, not measured holds.
  - Flop pin capacitance comes from its own clock-to-Q run with a 20 ps maximum step (under
    the 200 ps step of the other runs detffp_1's D fall charge at ss came out 14% high).
    Flop leakage is measured on the second of two walks through the (CLK, D) states (the
    first state after the operating point still settled: dff_1 `!D & CLK` was 2.2x high).
    Per state it depends on the history of nodes stacked between off devices: the check
    below finds up to 2x between visits of one state.

  Double-edge flops carry `rising_edge` and `falling_edge` CLK->Q arcs and
  setup/hold on both edges; Liberty's `ff` group cannot express them, so they have no `ff`
  group and Q no function (OpenSTA and Yosys read them as sequential black boxes with timing).
  `detffp_1` (pulsed latch) limits its CLK transition to 0.4 ns (`max_transition`; its
  pulse no longer writes at 0.8 ns at tt), and its clock tables use their own index.
  Regeneration is byte-identical: Magic's extraction runs without address randomization,
  in a fixed directory and environment (its capacitor order and last digits follow the
  heap layout otherwise), and the netlist's capacitors are sorted.
  In blocks, the platform's clock tree uses `buf_8` (CTS picks it; with only `buf_4` a leaf
  of 7 flops reached 0.40 ns).
- The Liberty check (`signoff/libcheck.py`, run by `make test` through
  `tests/test_libcheck.py`, or `make lib-check`): every entry type of every cell in each
  file is measured again by ngspice benches written apart from `char/`
  (`signoff/libsim.py`, `signoff/libsim_flop.py`: their own decks, stimuli, windows and
  time steps, at the corner, supply, temperature and thresholds the file states) and must
  agree within 10%:
  - combinational delay and transition at 0.27 ns / 9 fF x drive (between table indices)
    against the slowest of every side-input state that switches the arc, internal power
    against the largest (or within 2% of the cell's largest energy);
  - every input pin's rise, fall and mean capacitance at 0.18 ns / 0.5 fF x drive, worst
    state;
  - flops: clock-to-Q and Q/CLK internal power per edge type, D and CLK capacitance,
    setup and hold of every edge type and D direction at 0.03 ns / 0.03 ns and off the
    tables' diagonal at CLK 1.5 ns (detffp_1: its 0.4 ns limit) / D 0.03 ns (a transposed
    table swaps those entries; at CLK 0.03 / D 1.5 ns the slow D makes the push-out too
    flat to search at a 20 ps step), and the minimum pulse widths at 0.01 ns (own search,
    to 2 ps; within 3% or 10 ps; a raised hold may stand up to minus the smaller setup at
    the same point);
  - `timing_sense` of every arc from the simulated response: per sensitizing state the
    output's level before a rising input edge and at the end of its window (flops: Q at
    each clock edge of the arc's type); all rising `positive_unate`, all falling
    `negative_unate`, both `non_unate`;
  - leakage of every `when` state (combinational: DC operating point, within 10% or 10 fW;
    flops: within 10% of the range over the visits of that state, which spans up to 2x, so
    a halved flop leakage is caught only where its range is narrower).

  Every limit has a case just past it and just inside it (`tests/test_libcheck_limits.py`):
  for the first and last entry of every entry kind of 11 cells at each corner, a copy with
  that one entry 10% of its allowance past the limit, above and below, must fail naming
  it, and 10% inside must pass (the measured values are the check's own, kept, so no new
  simulation); damaged files with every sense swapped or every constraint table transposed
  fail (`tests/test_libcheck.py`).  Cases of issues 18 and 20: `tests/fixtures/c-r2-sense-axes`,
  `tests/fixtures/c-r2-limits` (their items are applied to the measured value, not to the
  file's: e.g. ff nand2_1 A->Y cell_rise is 0.99 x measured, so the file x 1.11 stays inside).

  The check found, besides issue 13's states: the setup/hold/pulse-width runs had left Q
  at the deck's 1 fF instead of the 0.5 fF x drive meant (dff_1's pulse-width reference
  delay 219 instead of 205 ps at ss); flop pin capacitance and leakage (above).
  Measurements are kept per cell and corner in `build/signoff/<cell>/libcheck/` while the
  netlist and the benches are unchanged, so the damaged copies of `tests/test_libcheck.py`
  (setup halved, pin capacitance halved, holds 50 ps early, pulse widths, cell_rise,
  internal power and leakage halved) cost no simulation.  The two cases of issues 13 and
  14 are `tests/fixtures/c-r1-states` and `tests/fixtures/c-r1-entries`.
- `views/sky130_cl7.v`: behavioural models, written from the Liberty just characterized; `specify` paths per Liberty arc with
  (rise, fall) delays ff:tt:ss at 0.08 ns / 6 fF x drive, and `$setuphold` on every
  capturing edge, each limit the larger of the Liberty `rise_constraint` and `fall_constraint`
  at 0.03 ns / 0.03 ns (a check must hold for either direction of D).  Icarus simulates the
  path delays with `-gspecify` but ignores timing checks.  `tests/test_verilog.py` derives
  every specify delay and `$setuphold` limit from the Liberty text with a reader of its own
  (`tests/verilog_ref.py`, not the writer's code) and checks every max or min the writers
  take (the larger constraint, ff:tt:ss order, the interpolation's clamp, the datasheet's
  nearest point) on unequal inputs in both orders; the issue-19 case is
  `tests/fixtures/c-r2-setuphold-max`.

## Checks of the sign-off itself

- KLayout DRC (`signoff/drc_klayout.py`): the sign-off loop runs the kit's deck once on the
  placement contexts of every cell, each flattened into its own top cell 30 um apart (the
  deck's longest rule distance is 6.3 um) and each report item given to the context its
  cell names; the damage tests run the same path beside a clean tap_1 that must stay clean.

- LVS (`tests/test_lvs_damage.py`): on inv_1, inv_2, nand2_1 and dff_1, an nMOS W or L in
  the CDL 1.5x the kit's netgen tolerance off (read from `sky130A_setup.tcl`, 1%) must
  fail as a property error and 0.5x must match; two ports swapped on the `.subckt` line
  must fail; the widest gate narrowed in a copy of the layout by more than the tolerance
  (same extracted topology, one device's W changed) must fail as a property error.
- MAC constraints (`flow/mac/sdc_check.py`, run by `tests/test_sdc.py`): both SDC files
  parsed command by command; hd's clock period x 2 must equal cl7's (5 and 10 ns, the
  mission's doubled clock) and every other value (input/output delays, load) be equal,
  the flows' make variables, RC and routing settings and Liberty-level limits the same
  or different only for a stated, checked reason (each library's own cells and files).
  A changed value in one file, a missing or unparsable SDC fail.

## Packages

PyPI: gdstk, klayout (Python module), numpy, pytest, pytest-xdist (pinned in `requirements.txt`).
LibreCell's `lclayout` 0.0.18 (the package the mission names) is served and needs the
klayout 0.28 series; see `reports/layout_method.md` for what it made.

# CI time

`.ci/run` (= `make test`) on a fresh clone of commit 753a5e6, pinned to 2 cores (`CI=true taskset -c 0,1 bash .ci/run`) of this session's 8-core host, the other cores mostly idle, 42 cells, Liberty at tt, ss and ff.  Written by `.ci/time_report.py` from the run's log.

| step | s |
|---|---|
| build (`make all`: venv, cells, R+C netlists, LEF, Verilog, reports; untimed part) | 30 |
| liberty | 1831 |
| signoff | 117 |
| lef-check | 0 |
| kit-xor | 23 |
| pytest | 649 |
| block+mac-point | 162 |
| **total** | **2812 (46 min 52 s)** |

Budget: 60 minutes on 2 cores.

pytest runs: 515 passed in 648.62s (0:10:48); 1 passed, 12 deselected in 130.35s (0:02:10); 1 passed, 7 deselected in 161.50s (0:02:41).

Beside issue 22's run of commit c1d6451 on its host (same command, 2 cores of an 8-core
host, the others busy), and the changes since:

| step | issue 22 (c1d6451) | here (753a5e6) | change |
|---|---|---|---|
| build | ~100 | 30 | `make` builds independent targets with -j nproc (ORFS gets no MAKEFLAGS) |
| liberty | 3577 | 1831 | none in method; bisection on to a 2 ps bracket (+~90 CPU s); the rest is the host |
| signoff | 885 | 117 | KLayout's deck once on every cell's contexts, not 168 times (~5 s start each) |
| kit-xor | 55 | 23 | |
| pytest | 872 | 649 | + issue 18's 28 off-diagonal setup/hold searches per corner, issues 19-21, 23's tests |
| block, MAC point | 304 + 225 | 162 | side by side (OpenROAD keeps ~1.3 cores busy) |
| total | 6022 | 2812 | |

The Liberty step alone took 1.95x longer on issue 22's host than here, so the same commit
would take about 5500 s (92 min) there: over the 60-minute budget, under the 7200 s at which a
run no longer lands.  The Liberty step is ngspice on the R+C netlists (3608 CPU s here, cmp42_1
1840 of them: 16 side-input states per input screened at five grid points, 25 of 80 on the
whole grid, ~0.6 s per run of two edges, ~330 time points at ~3 Newton iterations each).  A
run's cost is the step rule's (`char/config.py`; trtol 1 instead of 0.2 saves 39% but moves
transitions by up to 2.8%), and the number of runs is what worst-state
tables need (issue 13).  Fewer runs, a looser step, or CI not regenerating the Liberty files it
compares with the committed ones would each loosen or skip a check, so this part stays, and
on a host as slow as issue 22's the budget is not met.

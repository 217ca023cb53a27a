# CI time

`.ci/run` (= `make test`) on a fresh clone of commit 89c6ebf, pinned to 2 cores (`CI=true taskset -c 0,1 bash .ci/run`) of this session's 8-core host, the other cores mostly idle, 42 cells, Liberty at tt, ss and ff.  Written by `.ci/time_report.py` from the run's log.

| step | s |
|---|---|
| build (`make all`: venv, cells, R+C netlists, LEF, Verilog, reports; untimed part) | 26 |
| liberty | 1859 |
| signoff | 118 |
| lef-check | 1 |
| kit-xor | 26 |
| pytest | 738 |
| block+mac-point | 212 |
| **total** | **2980 (49 min 40 s)** |

Budget: 60 minutes on 2 cores.

pytest runs: 515 passed in 737.23s (0:12:17); 1 passed, 12 deselected in 161.80s (0:02:41); 1 passed, 7 deselected in 211.48s (0:03:31).

Beside issue 22's run of commit c1d6451 on its host (same command, 2 cores of an 8-core
host, the others busy), and the changes since:

| step | issue 22 (c1d6451) | here (89c6ebf) | change |
|---|---|---|---|
| build | ~100 | 26 | `make` builds independent targets with -j nproc (ORFS gets no MAKEFLAGS) |
| liberty | 3577 | 1859 | none in method; bisection on to a 2 ps bracket (+~90 CPU s); the rest is the host |
| signoff | 885 | 118 | KLayout's deck once on every cell's contexts, not 168 times (~5 s start each) |
| kit-xor | 55 | 26 | |
| pytest | 872 | 738 | + issue 18's 28 off-diagonal setup/hold searches per corner, issues 19-21, 23's tests |
| block, MAC point | 304 + 225 | 212 | side by side (OpenROAD keeps ~1.3 cores busy) |
| total | 6022 | 2980 | |

The Liberty step alone took 1.92x longer on issue 22's host than here, so the same commit
would take about 5700 s (95 min) there: over the 60-minute budget, under the 7200 s at which a
run no longer lands.  The Liberty step is ngspice on the R+C netlists (3664 CPU s here, cmp42_1
1570 of them: 16 side-input states per input screened at five grid points, 25 of 80 on the
whole grid, ~0.6 s per run of two edges, ~330 time points at ~3 Newton iterations each).  A
run's cost is the step rule's (`char/config.py`; trtol 1 instead of 0.2 saves 39% but moves
transitions by up to 2.8%), and the number of runs is what worst-state
tables need (issue 13).  Fewer runs, a looser step, or CI not regenerating the Liberty files it
compares with the committed ones would each loosen or skip a check, so this part stays, and
on a host as slow as issue 22's the budget is not met.

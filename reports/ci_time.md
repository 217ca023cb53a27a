# CI time

`.ci/run` (= `make test`) on a fresh clone of commit c9cd29c, pinned to 2 cores (`taskset -c 0,1 bash .ci/run`) of an 8-core 2.0 GHz Xeon host with the other cores idle, 42 cells, Liberty at tt, ss and ff.  Written by `.ci/time_report.py` from the run's log.

| step | s |
|---|---|
| build (`make all`: venv, cells, R+C netlists, LEF, Verilog, reports; untimed part) | 100 |
| liberty | 3173 |
| signoff | 860 |
| lef-check | 0 |
| kit-xor | 44 |
| pytest | 759 |
| block | 266 |
| mac-point | 217 |
| **total** | **5419 (90 min 19 s)** |

Budget: 60 minutes on 2 cores.

pytest runs: 375 passed in 757.58s (0:12:37); 1 passed, 7 deselected in 265.52s (0:04:25); 1 passed, 12 deselected in 216.45s (0:03:36).

Against the budget: this host ran the same code 1.8x slower than the host of the previous
measurement (commit 5996f46, same steps, same 2 pinned cores: liberty 1799 s, signoff 483 s,
pytest 541 s, block 147 s, MAC point 118 s, total 3187 s = 53 min), so the 90 minutes here
are over the 60-minute budget.  The project's CI ran this commit in 1580 s.
The Liberty step is the largest: issue 13's state screening (every sensitizing side-input
state at five points, the states within 2% of the worst on the whole grid) doubled it, and
cmp42_1 (16 side-input states per input, 25 of 80 kept) is 3056 of the 6297 ngspice CPU
seconds it takes here.

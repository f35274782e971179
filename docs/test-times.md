# `make test` run times

Measured from a fresh clone (`git clone` + `CI=true bash .ci/run`, which creates `.venv`, installs
the package and runs `make test`) on 2026-12-16, on this 8-core machine while three other
simulation jobs shared it (load average 20-25), so the figures are pessimistic for 8 cores.

| stage | seconds |
|---|---|
| venv + pip install | ~35 |
| short-form benches, schematic, 6 blocks x 3 corners (tt, ss_85_lo, ff_m40_hi) | 434 |
| layout build + extraction (ota, opamp, mux, lna) | 7 |
| short-form benches, layout view (ota, opamp, mux) x 3 corners | 102 |
| check against spec | < 1 |
| pytest (169 tests, 8 workers, by file) | 189 |
| total | 732 (12 min 12 s; 73 min of CPU) |

A second fresh clone later the same hour, with fewer other jobs on the machine: schematic benches
266 s, layout build 7 s, layout-view benches 174 s, pytest 182 s, 629 s in all (10 min 55 s wall
with the venv, 69 CPU-minutes), green.

73 CPU-minutes mean about 37 minutes of wall time on 2 cores if the work spreads evenly; the
longest single chain (the LNA's three short forms and its planted-fault re-trim) is about
15 minutes of CPU. The 2-core measurement itself (`taskset -c 0,1 make test`) was started but
stopped: with the machine shared it was not a measurement of 2 cores. It is still owed (issue 11).

The LNA short form dominates the schematic benches (about 160-400 s of CPU per corner: three
two-tone transients and 32 start-up transients of the Q-enhanced tank).

## 2026-12-16, second session (issue-5 trim, 19-bit shift register, OMP fix)

Fresh clone, `CI=true bash .ci/run`, 8 cores, no other jobs on the machine:
schematic short benches 575 s (the LNA ff_m40_hi short form is the longest chain, 575 s), layout build +
extraction + layout-view re-simulation 167 s, check < 1 s (219 pass, 3 KNOWN OPEN notch_step_mhz rows),
pytest 291 s (185 passed, 1 xfailed: the trimmed-rejection MC); one test failed on a stale flip-flop count
(28 -> 38 for the 19-bit frame, fixed in the next commit).

2-core attempt (`taskset -c 0,1`, before the OMP fix): after 40 min the LNA ss_85_lo short form failed
with a start-up transient past its 900 s timeout: each ngspice ran OpenMP threads on every core (~200 % CPU
per process) on top of the process pools. Now every child gets OMP_NUM_THREADS=1 and bench timeouts scale
with 8 / usable cores. The 2-core measurement is still owed; from the 8-core run's ~60-70 CPU-minutes of
benches plus pytest, expect ~45-60 min on 2 cores, so the LNA short-form zero map needs to get cheaper.

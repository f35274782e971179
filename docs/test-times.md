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

## 2026-12-16, third session: the 2-core measurement (issue 11)

All runs from fresh clones, `CI=true bash .ci/run`; cores 0-1 reserved with `taskset -c 0,1`, while five other
engineers' simulations loaded cores 2-7 (load average 25-35), so every figure is pessimistic for a quiet 2-core CI.

| run | HEAD | benches (schematic, short) | layout build + re-sim | pytest | total |
|---|---|---|---|---|---|
| 2 cores, start of session | 80d5a04 | 3116 s | 976 s | 1401 s (1 failed: trim CLI test) | 92 min |
| 2 cores, pytest alone | 0f7eff4-era | - | - | 2333 s (207 passed; no reuse of the bench stage) | - |
| 2 cores, after the cuts below | 983c86e | 2529 s | 1078 s | 1316 s (208 passed, 1 failed: MC seed 5008, fixed in b52ee93) | 83 min |
| 6 cores (`taskset -c 2-7`) | 36d2ecd | 1063 s | 448 s | 497 s (210 passed) | 35 min |

Found and fixed on the way:
* xschem's first runs on a fresh HOME race to create `~/.xschem`; one exits 1 silently (2 of 80 trials with 4 at
  once): the first 2-core run failed its first bench. Netlisting now takes a lock (src/twnotch/netlist.py).
* pytest ran every block's tt short form a second time. The bench stage's records now carry the run's id
  (`TWNOTCH_RUN`); test_lna, test_opamp, test_mux check the figures just measured, and the OTA and DAC benches keep
  their detail (arrays) beside the record for test_ota / test_idac. Outside `make test` the tests measure themselves.
  (pytest alone measured: test_idac setup 1189 s, test_lna 664 s, test_ota 146 s, test_opamp 144 s at 2 cores.)
* LNA short-form two-tone at two powers (-45, -35 dBm) instead of three (each ~230 CPU-s at tt). A 2048-point record
  was tried and rejected: IM3 moved by 2-2.5 dB against the 4096-point record (IIP3 +1 dB optimistic).
* The tile test and test_sr_impl share one ORFS run (rtl/impl/run.py ensure_orfs, file lock).
* The trim search (issue 5) no longer maps every code pair: its share of the LNA short form is now ~10 s per corner.

Where the 2-core time goes now (983c86e, seconds of wall time with two workers): LNA short forms 928 / 928 / 750 s
(tt, ss_85_lo, ff_m40_hi; each dominated by the two-tone and start-up transients, three ngspice processes each), the
layout-view re-simulation of ota/opamp/mux at three corners 1078 s (mux 220-290 s per corner: the extracted mux's
break-before-make transient), idac 52-192 s, ota ~230-270 s per corner. The 60-minute target on 2 cores is not met
yet: 83 min on the loaded machine (bench and layout stages 60 min, pytest 22 min). Next steps, not done: schedule the longest
benches first (the LNA's three corners and the layout view in one pool instead of two stages), and measure on a quiet
machine before cutting bench content further.

## 2026-12-16, fourth session: one simulator thread (issue 11)

**Cause of the slow runs.** ngspice here is built with OpenMP and sets its own thread count from its variable
`num_threads`, **2 when unset**, whatever `OMP_NUM_THREADS` says (the kit's `.spiceinit` does not set it; ngspice's
`spinit` says "default ... is: 2"). Every simulator ran two threads that spin-wait for each other at each
device-load barrier, and with the pools putting several simulators on a core (the LNA bench runs its own pool inside
the bench pool) the spinning thread burnt the CPU its partner needed. Measured on this machine, the same
`lna_osc` deck (tt, 16 trim states): alone on one core 16 CPU-s (22 s wall); four copies plus two other simulators
on 2 cores with two threads each: 60-90 CPU-s after 3.5 min with 2 of 16 states done (~30x); with `num_threads=1`:
16 CPU-s each, 45-80 s wall. The bench stage's `build/times` log of the 2-core run before the fix showed the same
(lna_iip3 352-419 CPU-s per run; the same deck alone 20.5 CPU-s).
The runner now appends `set num_threads=1` to the kit's `.spiceinit` in every run folder
(`src/twnotch/runner.py` SINGLE_THREAD; `tests/test_foundation.py::test_ngspice_runs_single_threaded` runs a deck
and reads the simulator's own `num_threads`; it fails without the line).

| run (fresh clone, `CI=true taskset -c 0,1 bash .ci/run`, cores 2-7 loaded by other engineers, load 45-80) | HEAD | benches (schematic + layout view, one pool) | pytest | total |
|---|---|---|---|---|
| 2 cores, before the fix (stopped after 62 min with 10 of 27 benches done: LNA short forms 1442 / 1490 / 1103 s wall) | 0c31af7 | > 3700 s | - | - |
| **2 cores, with the fix** | 3aec517 | **649 s** (LNA short forms 111 / 111 / 67 s wall) | **639 s** (226 passed) | **22 min 5 s** (38.7 CPU-min user) |

The spec check passed (every row but the one KNOWN OPEN row, lna nf_db ss_85_lo 4.10 dB). Slowest tests on 2 cores:
tile routing set-up 158 s, whole-tile LVS with its planted faults 77 s, trim MC short 64 s, ORFS shift register 62 s.
The 60-minute budget on 2 cores now has room for the LNA layout-view short forms (issue 8) once they are signed off.

Fresh clone after merging this session's work (2afd06f: OTA transient code sweep, LNA board Lg 6.2 nH / Cd 21 um, coarse
SCA 7.6 um, LNA layout 34ca873, whole-tile LVS step), `CI=true bash .ci/run` on all 8 cores while the tile's DRC and
one engineer's trim runs shared the machine (load ~15): benches 307 s (27 benches, the mux layout view the longest at
~290 s per corner), spec check pass with no KNOWN OPEN row left, pytest 213 s (**231 passed**), 9 min 22 s in all
(27 CPU-min user).

# CI budget

Each step of CI against the budget of the plan's section 10 ("Budgets"), in CPU-minutes on a 2-core
machine. Measured on commit d8d1815 in a clean clone, with an empty HOME, on this machine (8 cores):
`/usr/bin/time` around each make target and around `signoff run signoff/mosretainlatch.toml`. CPU is user
plus system time of the step and its children. The plan's total is 86 CPU-minutes, about 43 minutes of wall
time on 2 cores, against CI's 60 minutes.

| step | what runs now | wall (s) | CPU (s) | CPU (min) | budget (CPU-min) |
|---|---|---|---|---|---|
| tools | `.ci/tools`: checks the tools; installs none on this machine | 1 | 1 | 0.02 | - |
| tests | `tclsh tests/all.tcl`: 140 tests | 12.6 | 12.3 | 0.20 | 2 |
| cells, LEF, extract | Magic, 3 cells in parallel (1.9 s wall, 3.6 s CPU); `signoff extract` (3.8 s wall, 7.2 s CPU) | 5.7 | 10.8 | 0.18 | 3 |
| characterisation | not built | - | - | - | 42 |
| block | not built | - | - | - | 5 |
| signoff | `signoff run`: drc, abutment, lvs, pex, lef, original, rebuilt, spec (hold bench), the fault stale_lef | 18.6 | 72.2 | 1.20 | 30 |
| Monte Carlo | not built | - | - | - | 4 |
| total | | 37.9 | 96.3 | 1.61 | 86 |

`bash .ci/run` on the same clean clone with an empty HOME took 33.5 s of wall time; `make test` runs the tests
beside the cells, so its wall time is less than the sum above.

## After the ST and VB-ST latches (commit 0a8624f)

`/usr/bin/time -v bash .ci/run` on a clean clone with an empty HOME, this machine (8 cores): 26.5 s of wall
time, 92.7 s of CPU (83.8 s user, 8.9 s system), 1.55 CPU-minutes against the plan's 86. Per step, from the
times that CI prints (wall only; CPU was not split by step in this run):

| step | what runs now | wall (s) |
|---|---|---|
| tools | `.ci/tools` | 1 |
| tests | `tclsh tests/all.tcl`: 163 tests | 8 |
| cells, LEF, extract | Magic, 5 cells in parallel; `signoff extract` (2 s) | 2 |
| signoff | drc (11 s), abutment (10 s), lvs, pex, lef, original, rebuilt, spec (hold and bootstrap benches, 4 s), faults (4 faults, 6 s) | 17 |
| total | `make test`, which runs the tests beside the cells | 27 |

## After the retention latch and the header (commit a17f0d6)

`/usr/bin/time -v bash .ci/run` on a clean clone with an empty HOME, this machine (8 cores): 45.0 s of wall
time, 157.3 s of CPU (145.7 s user, 11.7 s system), 2.6 CPU-minutes against the plan's 86.

| step | what runs now | wall (s) |
|---|---|---|
| tools | `.ci/tools` | 1 |
| tests | `tclsh tests/all.tcl`: 184 tests, among them the retention bench on a patched copy through `signoff sim` | 16 |
| cells, LEF, extract | Magic, 7 cells in parallel; `signoff extract` (2 s) | 3 |
| signoff | drc (13 s), abutment (18 s, rows_3.36um and rows_6.72um), lvs, pex, lef, original, rebuilt, spec (hold, bootstrap, header and retention benches, 14 s), faults (4 faults, 8 s) | 28 |
| total | `make test`, which runs the tests beside the cells | 45 |

## After the Verilog models and the first Liberty (commit 447b21b)

`/usr/bin/time -v bash .ci/run` on a clean clone with an empty HOME, this machine (8 cores): 61.5 s of wall
time, 196.2 s of CPU (181.9 s user, 14.3 s system), 3.3 CPU-minutes against the plan's 86.

| step | what runs now | wall (s) |
|---|---|---|
| tools | `.ci/tools` | 1 |
| tests | `tclsh tests/all.tcl`: 193 tests | 16 |
| cells, LEF, extract, lib | Magic, 7 cells in parallel; `signoff extract` (2 s); `char/liberty.tcl` (under 1 s) | 3 |
| signoff | as before, and logic (12 s), liberty, arcs (no tables: 1 s), faults (5 faults, 22 s) | 44 |
| total | `make test`, which runs the tests beside the cells | 62 |

## After the platform and the routed block (commit 735fe1b)

`/usr/bin/time -v bash .ci/run` on a clean clone with an empty HOME, this machine (8 cores): 102.8 s of wall
time, 346.5 s of CPU (320.2 s user, 26.3 s system), 5.8 CPU-minutes against the plan's 86.

| step | what runs now | wall (s) | budget (CPU-min) |
|---|---|---|---|
| tools | `.ci/tools` | 1 | - |
| tests | `tclsh tests/all.tcl`: 206 tests, beside the cells and the block | 23 | 2 |
| cells, LEF, extract, lib | Magic, 7 cells in parallel; `signoff extract`; `char/liberty.tcl` | 4 | 3 |
| block | `make block`: block/flow.sh (OpenROAD-flow-scripts, 16 instances, 4 rows) and block/sleep_drivers.tcl | 50 | 5 |
| signoff | as before, and routed (15 s) | 50 | 30 |
| total | `make test`, which runs the tests beside the cells and the block | 103 | 86 |

The block step alone, run by `make block` on this machine: 47 s wall, 69.6 s CPU (1.2 CPU-minutes; block/README.md).

## After the retention bench's limit cases (commit 59befbf)

`time bash .ci/run` on a clean clone of commit c60a991 with an empty HOME, this machine (8 cores):
108.7 s of wall time, 365.6 s of CPU (338.7 s user, 26.9 s system), 6.1 CPU-minutes against the plan's 86.
The tests step is 209 tests and took 44 s: tests/retention.test now runs the retention bench on four patched
copies (about 6 s each). The other steps are as after the block.

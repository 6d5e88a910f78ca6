# CI budget

CI must end within 60 minutes on a 2-core machine. "mosretainlatch: architecture", section 10 (Budgets),
sets 86 CPU-minutes for all of CI, about 43 minutes of wall time on 2 cores. Every run below was made on a
clean clone with an empty HOME, on this machine (8 cores). CPU is user plus system time of a step and its
children.

## 1. Budget by step

The plan's budget for each step is given below beside the latest measured wall time and the section that holds its run.

| step | budget (CPU-min) | latest wall (s) | section |
|---|---|---|---|
| tools | - | 1 | 2.8 |
| tests | 2 | 82 | 2.8 |
| cells, LEF, extract, lib | 3 | 4 | 2.8 |
| characterisation | 42 | not built | |
| block | 5 | 56 | 2.8 |
| signoff | 30 | 72 | 2.8 |
| Monte Carlo | 4 | not built | |
| total | 86 | 156 | 2.8 |

## 2. Measured runs

### 2.1 First cells (commit d8d1815)

`/usr/bin/time` was put around each make target and around `signoff run signoff/mosretainlatch.toml`. The
steps took the times below.

| step | what runs | wall (s) | CPU (s) | CPU (min) |
|---|---|---|---|---|
| tools | `.ci/tools`, which checks the tools and installs none on this machine | 1 | 1 | 0.02 |
| tests | `tclsh tests/all.tcl`, 140 tests | 12.6 | 12.3 | 0.20 |
| cells, LEF, extract | Magic, 3 cells in parallel (1.9 s wall, 3.6 s CPU), and `signoff extract` (3.8 s wall, 7.2 s CPU) | 5.7 | 10.8 | 0.18 |
| signoff | drc, abutment, lvs, pex, lef, original, rebuilt, spec (hold bench) and the fault stale_lef | 18.6 | 72.2 | 1.20 |
| total | | 37.9 | 96.3 | 1.61 |

`bash .ci/run` took 33.5 s of wall time. `make test` runs the tests beside the cells, so its wall time is
less than the sum of the steps.

### 2.2 ST and VB-ST latches (commit 0a8624f)

`/usr/bin/time -v bash .ci/run` took 26.5 s of wall time and 92.7 s of CPU (83.8 s user, 8.9 s system),
1.55 CPU-minutes. The wall time of each step, from the times that CI prints, is given below. CPU was not
split by step in this run.

| step | what runs | wall (s) |
|---|---|---|
| tools | `.ci/tools` | 1 |
| tests | `tclsh tests/all.tcl`, 163 tests | 8 |
| cells, LEF, extract | Magic, 5 cells in parallel, and `signoff extract` (2 s) | 2 |
| signoff | drc (11 s), abutment (10 s), lvs, pex, lef, original, rebuilt, spec (hold and bootstrap benches, 4 s) and faults (4 faults, 6 s) | 17 |
| total | `make test`, which runs the tests beside the cells | 27 |

### 2.3 Retention latch and header (commit a17f0d6)

`/usr/bin/time -v bash .ci/run` took 45.0 s of wall time and 157.3 s of CPU (145.7 s user, 11.7 s system),
2.6 CPU-minutes. The steps took the wall times below.

| step | what runs | wall (s) |
|---|---|---|
| tools | `.ci/tools` | 1 |
| tests | `tclsh tests/all.tcl`, 184 tests, among them the retention bench on a patched copy through `signoff sim` | 16 |
| cells, LEF, extract | Magic, 7 cells in parallel, and `signoff extract` (2 s) | 3 |
| signoff | drc (13 s), abutment (18 s, rows_3.36um and rows_6.72um), lvs, pex, lef, original, rebuilt, spec (hold, bootstrap, header and retention benches, 14 s) and faults (4 faults, 8 s) | 28 |
| total | `make test`, which runs the tests beside the cells | 45 |

### 2.4 Verilog models and the first Liberty (commit 447b21b)

`/usr/bin/time -v bash .ci/run` took 61.5 s of wall time and 196.2 s of CPU (181.9 s user, 14.3 s system),
3.3 CPU-minutes. The steps took the wall times below.

| step | what runs | wall (s) |
|---|---|---|
| tools | `.ci/tools` | 1 |
| tests | `tclsh tests/all.tcl`, 193 tests | 16 |
| cells, LEF, extract, lib | Magic, 7 cells in parallel, `signoff extract` (2 s) and `char/liberty.tcl` (under 1 s) | 3 |
| signoff | as before, and logic (12 s), liberty, arcs (no tables, 1 s) and faults (5 faults, 22 s) | 44 |
| total | `make test`, which runs the tests beside the cells | 62 |

### 2.5 Platform and routed block (commit 735fe1b)

`/usr/bin/time -v bash .ci/run` took 102.8 s of wall time and 346.5 s of CPU (320.2 s user, 26.3 s system),
5.8 CPU-minutes. The steps took the wall times below.

| step | what runs | wall (s) |
|---|---|---|
| tools | `.ci/tools` | 1 |
| tests | `tclsh tests/all.tcl`, 206 tests, beside the cells and the block | 23 |
| cells, LEF, extract, lib | Magic, 7 cells in parallel, `signoff extract` and `char/liberty.tcl` | 4 |
| block | `make block`, that is block/flow.sh (OpenROAD-flow-scripts, 16 instances, 4 rows) and block/sleep_drivers.tcl | 50 |
| signoff | as before, and routed (15 s) | 50 |
| total | `make test`, which runs the tests beside the cells and the block | 103 |

The block step alone, run by `make block`, took 47 s of wall time and 69.6 s of CPU (1.2 CPU-minutes).

### 2.6 Retention bench's limit cases (commit c60a991)

`time bash .ci/run` took 108.7 s of wall time and 365.6 s of CPU (338.7 s user, 26.9 s system),
6.1 CPU-minutes. The tests step ran 209 tests in 44 s, because tests/retention.test runs the retention bench
on four patched copies (about 6 s each). The other steps took the times of section 2.5.

### 2.7 House style and the new lock (commit 9ebd9be)

`bash .ci/run` on a clean clone beside the shared folder took 103 s of wall time. The steps took the wall
times below, as CI and make print them. CPU was not measured in this run.

| step | what runs | wall (s) |
|---|---|---|
| tools | `.ci/tools` | 1 |
| tests | `tclsh tests/all.tcl`, 209 tests, beside the cells and the block | 44 |
| cells, LEF, extract, lib | Magic, 7 cells in parallel, `signoff extract` (3 s) and `char/liberty.tcl` | 4 |
| block | `make block` | 53 |
| signoff | as before, with the lock compared (faults 23 s, abutment 24 s, spec 18 s) | 48 |
| total | `make test` | 102 |

### 2.8 VB-ST cells within the device rating (commit 45571fe)

`bash .ci/run` on a clean clone beside the shared folder took 156 s of wall time. The steps took the wall
times below, as CI and make print them. CPU was not measured in this run.

| step | what runs | wall (s) |
|---|---|---|
| tools | `.ci/tools` | 1 |
| tests | `tclsh tests/all.tcl`, 261 tests, among them the stress bench and the bootstrap bench through `signoff sim` and the study's variants | 82 |
| cells, LEF, extract, lib | Magic, 7 cells in parallel, `signoff extract` (2 s) and `char/liberty.tcl` | 4 |
| block | `make block` | 56 |
| signoff | as before, with the stress bench at tt and ss, 25 C and 125 C (spec 43 s, abutment 35 s, faults 29 s) | 72 |
| total | `make test`, which runs the tests beside the cells and the block | 155 |

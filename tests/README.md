# Tests

The project's unit tests are tcltest files, run together by `tclsh tests/all.tcl` (`make unit`, and the first
step of `make test`). The harness ends with a line `N passed, N failed`, and a skipped test counts as failed
unless `-match` narrows the run. Scratch folders go under build/tests.

## 1. Test files

Each test file and the document that describes its cases are listed below.

| file | what it tests | cases described in |
|---|---|---|
| `template.test` | the template's clearances against the kit's rules, at each limit and just past it | template/README.md |
| `magic.test` | the port labels of a cell build | magic/README.md |
| `implants.test` | the template's pSD in place of Magic's | magic/README.md |
| `benches.test` | the bench decks' arithmetic on behavioural stand-ins | benches/README.md, section 4 |
| `retention.test` | the retention bench on patched copies of the project | benches/README.md, section 4 |
| `stress.test` | the stress bench's post script on small cases, and the stress bench against the bootstrap bench | benches/README.md, section 4 |
| `study.test` | the study runner and the latch study's preparation | study/README.md |
| `vbst_variants.test` | the netlist variants of the VB-ST and retention studies | study/README.md |
| `liberty.test` | the Liberty writer | char/README.md |
| `platform.test` | the tap and VDDC blockage steps of the platform | platform/mrl/README.md |
| `sleep_drivers.test` | the check of the sleep nets' drivers | block/README.md |
| `flow.test` | the make targets and the CI job | this file |
| `harness.test` | that the harness counts a pass | this file |

`flow.test` reads the commands of `make -n -B test` and finds the unit tests, the cells, the extraction, the
Liberty and `signoff run`, and no copy of built views into lef/. It also finds the README's test command in
`.ci/run`.

## 2. Folders

The folders beside the test files hold the following.

| folder | contents |
|---|---|
| `cases/` | the project's own test inputs, one folder for each test file that needs them |
| `faults/` | the patches of signoff's [[fault]] entries, each a deliberate test bug |

# mosretainlatch

mosretainlatch is a standard-cell library for IHP SG13G2 on a dense template of its own. It ports the
reference, Schmitt-trigger and voltage-bootstrapped Schmitt-trigger latches of "Voltage Bootstrapped Schmitt
Trigger based Radiation Hardened Latch design for Reliable Circuits" (GLSVLSI 2021) to SG13G2, and keeps
state in a retention latch whose keeper runs from the always-on supply VDDC.

## 1. Cells

Every cell is placed on site `mrl_site` (0.48 x 3.36 um) but the header switch, which is double height on
`mrl_site_2` (0.48 x 6.72 um). The cells of the first release are listed below with their state.

| cell | function | sites | state |
|---|---|---|---|
| `mrl_latref_1` | reference latch (paper, section 2.1) | 10 | built |
| `mrl_latst_1` | Schmitt-trigger latch (paper, section 2.2) | 13 | built |
| `mrl_latvbst_1` | VB-ST latch (paper, sections 3.1 and 3.2), within the device rating | 19 | built |
| `mrl_rlatvbst_1` | VB-ST retention latch, keeper on VDDC, within the device rating at 1.32 V, 25 C and 125 C | 23 | built |
| `mrl_hdrsw_1` | header switch from VDDC to VDD, double height | 10 | built |
| `mrl_tap_1` | NWell to VDDC, substrate to VSS | 3 | built |
| `mrl_fill_1` | rails, VDDC band and wells | 1 | built |
| `mrl_inv_1`, `mrl_inv_2`, `mrl_buf_1`, `mrl_tie_1` | core cells | | not built |

Each cell's README under `cells/` is its datasheet.

## 2. Commands

The two commands below set up and run the main job on a fresh machine.

| command | what it does |
|---|---|
| `make` | checks the tools (Debian's packages are installed where missing), builds the cells, extracts them, writes the Liberty, builds the demo block and runs the sign-off |
| `make test` | runs the project's tests, then the cells, the extraction, the Liberty, the demo block and the sign-off, and prints signoff/pending; it fails when a test, the block or the sign-off fails |

CI runs `bash .ci/run`, which installs what is missing, calls `make test` and prints each step's time. The
developer's targets are listed below. CI runs none of them.

| command | what it does |
|---|---|
| `make study` | runs the study decks (study/run.tcl) at tt and ss: the latch study of each latch, the VB-ST study and the retention study |
| `make views` | copies the built LEF over `lef/`, to be committed with its output |
| `make picture` | draws `doc/mrl_demo.png` from the routed block's GDS with KLayout in batch |

`make lib` writes the Liberty at tt and ss (`build/lib/CORNER/mrl.lib`), which has no timing tables yet.
`make block` places, power-gates and routes the demo block of `block/` with OpenROAD-flow-scripts on the
library's platform `platform/mrl` into `build/block/`. Because CI never runs `make views`, the sign-off's
`rebuilt` check compares what was committed with what was just built. Build output goes to `build/` and is
never committed.

## 3. Sign-off

The project needs the sign-off command `signoff` on PATH. It is the project's sign-off, and nothing here
rewrites its checks. `signoff run signoff/mosretainlatch.toml` judges the library against the specification
in `signoff/mosretainlatch.limits.toml`, an equal copy of the locked file, which the project never edits.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on
`signoff/pending` with its reason. That list also holds every cell, specification row and fault of the plan
that is not built yet.

## 4. Tools

The tools below are used. The EDA tools and the kit come with the machine, and `.ci/tools` fails when one is
missing.

| tool | used for | source |
|---|---|---|
| Magic 8.3, with the kit's magicrc | layout in batch | machine |
| KLayout and its Python module (`$PYTHON_EXE`) | the pSD band, the block's picture | machine |
| ngspice 45 | benches and study decks | machine |
| netgen | LVS, through signoff | machine |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the demo block and its sleep-net check | machine |
| `signoff` | the sign-off | machine |
| the ihp-sg13g2 kit under `$PDK_ROOT` | rules, models, Magic and KLayout set-up | machine |
| tclsh 8.6 with tcltest and tcllib, make, git, patch | the flow and the tests | Debian's packages, installed by `.ci/tools` where missing |

## 5. Source tree

The folders of the project are listed below.

| folder | contents |
|---|---|
| `template/` | the template's numbers (mrl.tcl), the two site LEFs, the track file and the template document |
| `magic/` | the drawing procedures (mrl.tcl), the batch runner and implants.py, which writes the pSD band (README) |
| `cells/CELL/` | CELL.spice (schematic), CELL.tcl (layout script), CELL.v (Verilog model, where the cell has logic) and README.md (datasheet) |
| `cells/mrl_udp.v` | the UDP mrl_latch, which the latches' models include |
| `benches/` | the ngspice decks of the specification's benches and their rules (README) |
| `study/` | the study decks latch/, vbst/ and ret/, and their runner (README) |
| `char/` | the Liberty writer (liberty.tcl), the cells' descriptions (cells/) and the rule for a latch's constraints (README); the characteriser of its tables is not built |
| `lef/` | the committed LEF, written by `make views` |
| `platform/mrl/` | the library as a platform of OpenROAD-flow-scripts: views, tracks, power grid with the header switches, taps, VDDC band blockage and supply checks |
| `block/` | the demo block: structural netlist, SDC, ORFS configuration, flow script and picture script |
| `signoff/` | mosretainlatch.toml, the locked limits and the pending list |
| `tests/` | tcltest files (`tclsh tests/all.tcl`), cases/ and faults/ (README) |
| `doc/` | the review table (design_review.rst), the CI budget (budget.md) and the block's picture |
| `.ci/` | run (CI) and tools (the tool check) |

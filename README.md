# mosretainlatch

A standard-cell library for IHP SG13G2 on a dense template of its own (site `mrl_site`, 0.48 x 3.36 um, and
`mrl_site_2`, 0.48 x 6.72 um, for the double-height header switch).
It ports the reference, Schmitt-trigger and voltage-bootstrapped Schmitt-trigger latches of "Voltage
Bootstrapped Schmitt Trigger based Radiation Hardened Latch design for Reliable Circuits" (GLSVLSI 2021) to
SG13G2, and keeps state in a retention latch whose keeper runs from the always-on supply VDDC.

## Commands

    make          check the tools (Debian's packages are installed where missing), build the cells,
                  extract them, write the Liberty, build the demo block and run the sign-off
    make test     the project's tests, then the cells, the extraction, the Liberty, the demo block and the
                  sign-off; prints signoff/pending; fails when a test, the block or the sign-off fails

`make lib` writes the Liberty at tt and ss (`build/lib/CORNER/mrl.lib`, no timing tables yet); `make` and
`make test` run it before the sign-off. `make study` runs the study decks (study/run.tcl) at tt and ss: the
latch study for each latch, the VB-ST study and the retention study; CI does not run it. `make views` copies
the built LEF over `lef/`. It is a developer's step, committed with its output; CI never
runs it, so the sign-off's `rebuilt` check compares what was committed.

`make block` places, power-gates and routes the demo block of `block/` with OpenROAD-flow-scripts on the
library's platform `platform/mrl` (block/README.md, platform/mrl/README.md), into `build/block/`; signoff's
`routed` check reads its final ODB and GDS. `make picture` draws `docs/mrl_demo.png` from that GDS with
KLayout in batch; CI does not run it.

## Sign-off

The project needs the sign-off command `signoff` on PATH; it is the project's sign-off and nothing here
rewrites its checks. `signoff run signoff/mosretainlatch.toml` judges the library against the specification
in `signoff/mosretainlatch.limits.toml`, an equal copy of the locked file that the project never edits.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on
`signoff/pending` with its reason; that list also holds every cell, specification row and fault of the plan
that is not built yet.

## Tools

- Magic 8.3 (layout, batch, with the kit's magicrc), KLayout (its Python, for the pSD band), ngspice 45,
  netgen, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`, for the block and its sleep-net check),
  `signoff`: they come with the machine.
- tclsh 8.6 with tcltest and tcllib, make, git and patch: installed from Debian's packages where missing
  (`.ci/tools`).
- The ihp-sg13g2 kit under `$PDK_ROOT`.

## Cells

| cell | what | sites | state |
|---|---|---|---|
| `mrl_latref_1` | reference latch (paper, section 2.1) | 10 | built |
| `mrl_tap_1` | NWell to VDDC, substrate to VSS | 3 | built |
| `mrl_fill_1` | rails, VDDC band and wells | 1 | built |
| `mrl_latst_1` | Schmitt-trigger latch (section 2.2) | 13 | built |
| `mrl_latvbst_1` | VB-ST latch (sections 3.1 and 3.2) | 16 | built |
| `mrl_rlatvbst_1` | VB-ST retention latch, keeper on VDDC | 20 | built |
| `mrl_hdrsw_1` | header switch, VDDC to VDD, double height (`mrl_site_2`) | 10 | built |
| `mrl_inv_1`, `mrl_inv_2`, `mrl_buf_1`, `mrl_tie_1` | core cells | | not built |

## Source tree

    template/       the template's numbers (mrl.tcl), the two site LEFs, track file, and the template document
    magic/          drawing procedures (mrl.tcl), the batch runner, and implants.py (the pSD band)
    cells/CELL/     CELL.spice (schematic), CELL.tcl (layout script), CELL.v (Verilog model, where the cell
                    has logic), README.md
    cells/mrl_udp.v the UDP mrl_latch, which the latches' models include
    benches/        ngspice decks of the specification's benches (README: the benches and their rules)
    study/          study decks and their runner (tclsh study/run.tcl STUDY CELL...), not run by CI:
                    latch/ (delays, hold under D, thresholds; one latch a run), vbst/ (M2 and M3 of the VB-ST),
                    ret/ (the retention keeper with and without its cut)
    char/           the Liberty writer (liberty.tcl) and the cells' descriptions (cells/); the characteriser of
                    its tables is not built; its README holds the rule for a latch's constraints
    lef/            committed LEF, made by `make views`
    platform/mrl/   the library as a platform of OpenROAD-flow-scripts: views, tracks, power grid with the
                    header switches, taps, VDDC band blockage, supply checks (README: the strap pitch)
    block/          the demo block: structural netlist, SDC, ORFS config, the flow script, the picture script
    signoff/        mosretainlatch.toml, the locked limits, pending
    tests/          tcltest files (tclsh tests/all.tcl), cases/, fixtures/, faults/
    docs/           the review table and the CI budget
    .ci/run         CI: installs what is missing, runs `make test`, prints each step's time

Build output goes to `build/` and is never committed.

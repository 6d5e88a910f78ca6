# Drawing procedures

Every cell is drawn by a Tcl script that Magic 8.3 runs in batch with the kit's magicrc. The script calls the
procedures of `magic/mrl.tcl` on the template's numbers (`template/mrl.tcl`).

## 1. Files

The drawing files are used as follows.

| file | run as | purpose |
|---|---|---|
| `magic/mrl.tcl` | sourced by `cells/CELL/CELL.tcl` | drawing procedures. A cell script calls `mrl::begin` (or `mrl::begin_double` for `mrl_site_2`), draws, and ends with `mrl::finish`, which writes `build/mag/CELL.mag`, `build/gds/CELL.gds` (with the template's pSD) and `build/lef/CELL.lef`. `MRL_BUILD` moves the output for the tests. |
| `magic/run.tcl` | `magic -dnull -noconsole -rcfile KIT.magicrc magic/run.tcl CELL [SCRIPT]` | runs one cell script and exits non-zero if it fails. SCRIPT defaults to `cells/CELL/CELL.tcl`, and the tests name their own. |
| `magic/implants.py` | `$PYTHON_EXE magic/implants.py IN.gds OUT.gds CELL ADD CUT` | replaces Magic's pSD with the template's band. ADD and CUT are rectangles `x1,y1,x2,y2,...` in um, and either may be empty. It needs KLayout's module (`klayout.db`), and it fails and writes nothing if a diffusion would change its type. |

## 2. Tests

The tests of the drawing files are listed below.

| file | covers |
|---|---|
| `tests/magic.test` | A cell script fails unless every schematic port has its label at the schematic's index, and a pin that is no port fails when drawn. The cases are in `tests/cases/magic`. |
| `tests/implants.test` | The template's pSD replaces Magic's and no diffusion changes its type. `tests/cases/implants/make_case.py OUT.gds` writes the input, and `psd_of.py IN.gds CELL` prints the merged pSD in nm. |

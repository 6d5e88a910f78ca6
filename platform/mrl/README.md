# Platform mrl

## 1. Function

The platform presents the mosretainlatch library to OpenROAD-flow-scripts (ORFS) on top of the kit's own
platform, `$FLOW_HOME/platforms/ihp-sg13g2`. It places the rows of `mrl_site` and `mrl_site_2`, builds a
power grid in which the header `mrl_hdrsw_1` switches VDD from the always-on VDDC, inserts end caps and well
taps, keeps the router off each row's VDDC band and checks that every supply is one connected net. The kit's
files are read where they lie, and none is copied here.

ORFS reads the platform when it is run with `PLATFORM_DIR` set to this folder (an absolute path) and
`PLATFORM = mrl` in the design's config. `block/flow.sh` does both.

## 2. Files

The platform consists of the files below. ORFS finds each through the variable given, or by its name.

| file | ORFS variable | content |
|---|---|---|
| `config.mk` | PLATFORM_DIR | views and flow settings (sections 3 and 4) |
| `make_tracks.tcl` | found by name | sources `template/tracks.tcl`, Metal1 to Metal5 at 0.48 x 0.42 um with offsets 0.24 and 0.21 um |
| `supplies.tcl` | none, sourced by `pdn.tcl` | the nets of the supply pins VDDC, VDD and VSS |
| `pdn.tcl` | PDN_TCL | rails, straps and the headers as pdngen's power switch |
| `tapcell.tcl` | POST_PDN_TCL | end caps and `mrl_tap_1` in every row, after pdngen's headers |
| `vddc_blockage.tcl` | PRE_GLOBAL_ROUTE_TCL | a Metal2 routing blockage over each row's VDDC band |
| `check_supplies.tcl` | POST_FINAL_REPORT_TCL | `check_power_grid` on VDDC, VSS and VDD |
| `setRC.tcl` | found by name | sources the kit platform's `setRC.tcl` |

ORFS reads a design's config before the platform's, so `config.mk` sets the three hooks with `?=`. A block
that sets POST_PDN_TCL, PRE_GLOBAL_ROUTE_TCL or POST_FINAL_REPORT_TCL for its own use must source the
platform's script from its own, or it loses the taps, the blockage or the supply check.

## 3. Views

The platform reads the views below. The sites must come before the cells that name them, so `mrl_site.lef`
is the SC_LEF and `mrl_site_2.lef` leads the ADDITIONAL_LEFS.

| view | files | note |
|---|---|---|
| technology LEF | the kit's `sg13g2_tech.lef` | |
| cell LEF | `template/mrl_site.lef`, then `template/mrl_site_2.lef` and `lef/mrl_*.lef` | `lef/` is the committed LEF, which signoff's `rebuilt` check holds equal to the built one |
| Liberty | `build/lib/tt/mrl.lib` (`make lib`) | functions only, with no timing, power or capacitance tables yet |
| GDS | `build/gds/mrl_*.gds` (`make cells`) | merged by KLayout with the kit's `sg13g2.lyt` and `sg13g2.map` |

GDS_LAYER_MAP names the kit's map, because ORFS looks for a map only under `$FLOW_HOME/platforms/$PLATFORM`.

## 4. Settings

The settings of `config.mk` are given below with their reasons.

| variable | value | reason |
|---|---|---|
| PLACE_SITE | `mrl_site` | the row site, 0.48 x 3.36 um |
| ADDITIONAL_SITES | `mrl_site_2` | rows of the double-height site for the header ("mosretainlatch: design review of the plan", R-12) |
| TAPCELL_TCL | empty | The tapcell stage only cuts rows. Taps are placed after pdngen (section 6). |
| TAP_CELL_NAME | `mrl_tap_1` | read by `tapcell.tcl` |
| ENDCAP_CELL_NAME | `mrl_fill_1` | the end cap at both ends of every row, read by `tapcell.tcl` |
| FILL_CELLS | `mrl_fill_1` | It closes the rails, the VDDC band, the wells and pSD in every gap. |
| DONT_USE_CELLS | fill, tap, header | The flow's scripts read it. The Liberty marks these cells dont_use too. |
| SKIP_REPAIR_TIE_FANOUT | 1 | The library has no tie cell. |
| SKIP_ANTENNA_REPAIR, _PRE_GRT, _POST_DRT | 1 | The library has no antenna diode, so no antenna repair runs. |
| SKIP_REPORT_METRICS | 1 | With no timing tables and no limits, ORFS's metrics report stops the global route stage on a NaN slew slack in Tcl's `format`. |
| MIN/MAX_ROUTING_LAYER | Metal2, Metal5 | as in the kit platform, whose FASTROUTE_TCL is used |
| IO_PLACER_V/H | Metal2, Metal3 | as in the kit platform |
| PLACE_DENSITY | 0.70 | the platform default, which a block may override |
| RCX_RULES | not set | The final stage estimates parasitics from global routing. ORFS's IR-drop analysis runs only with RCX and is skipped. |

No antenna repair runs, because there is no diode to insert. Signoff's `routed` check does not judge
antennas either ("Not checked: antennas"). The detail router's `check_antennas` still writes its report
(`reports/.../drt_antennas.log`).

The library has no buffer, and two resizer stages of ORFS stop at once without one. These are
`repair_design` in the resize stage (RSZ-0022) and `clock_tree_synthesis` (RSZ-0110). A block flow must skip
both stages, as `block/flow.sh` does.

## 5. Power grid

The core is one voltage domain with VDDC as its power, VSS as its ground and VDD as its switched power.
`mrl_hdrsw_1` is defined as the power switch with SLEEP as its control, VDD as its switchable supply and
VDDC as its supply, and its control is joined to the block's net SLEEP. VDDC and VSS leave the block as pins
on their Metal5 straps. VDD has no pin.

The grid consists of the stripes below. Offsets are from the core's lower left corner.

| layer | nets | width (um) | pitch (um) | offset (um) | joins |
|---|---|---|---|---|---|
| Metal1, followpins | VSS, VDD | 0.44 | row | none | the rows' rails |
| Metal4 | VDDC, then VSS 1.0 um to its right | 0.68 | 57.6 | 28.8 | VDDC to the headers' Metal2 bands (Via2, Via3), VSS to the VSS rails |
| Metal4 | VDD | 0.68 | 57.6 | 9.6 | the VDD rail of every row pair (finding R-4) |
| Metal5 | VDDC, then VSS 1.0 um above | 0.88 | 13.44 | 3.36 | the Metal4 straps (Via4) |

The VDDC strap's offset of 28.8 um is 60 sites, so its centre lies on a site edge. This is needed because
pdngen places the header under the strap by site edges. pdngen puts one header under each VDDC strap in
each row pair (a row of `mrl_site_2`), with the header's VDDC source column under the strap, and drops Via2
and Via3 onto the header's two VDDC bands.

pdngen draws no via from a strap into the VDDC band of other cells. The band carries VDDC along each row by
abutment and fill, and it is fed at each header. pdngen warns (PDN-0110) that it puts no Metal1 to Metal4
via on the header's Metal1 VDDC columns, and none is wanted there.

The rails are joined to Metal4 through the kit's double-cut `Via1_DC2R` (`-fixed_vias`). Its Metal2 pad of
0.62 x 0.29 um (0.18 um2) is over the least area of Metal2 (0.144 um2), so pdngen stretches no pad along
Metal2. The pad spans the rail's centre +/- 0.145 um and stays 0.375 um from the VDDC bands of the two rows
beside a VDD rail (Mn.b 0.21 um). With pdngen's own single-cut via the pad was 0.20 x 0.72 um, 0.16 um from
each band. `Via1_DC2L` gives the same pad, but its cuts are centred 0.2075 um from its origin, and signoff's
drc found its shapes off the kit's 5 nm grid (metal2_drw_Offgrid and via1_drw_Offgrid, 40 each) in a trial
block.

## 6. Taps and end caps

`tapcell.tcl` runs after pdngen, because pdngen moves at most one overlapping instance per header
("mosretainlatch: architecture", section 9). It first places an end cap (`mrl_fill_1`) on the first and the
last site of every row of `mrl_site`, unless a header covers it. A cell keeps its P+ Activ only half of
Act.b (0.105 um) from its side, and its NWell and pSD end there. At a row's end it would break NW.c
(0.31 um) and pSD.c (0.18 um), as an `mrl_latref_1` placed at a row's left end did in a trial block. The
fill carries both layers on for 0.48 um. Signoff's drc checks each cell between taps for the same reason.

In each row of `mrl_site` the script then places n taps, where n is the least count with a row width / n of
at most 36 um. Each tap is centred in its share of the row, snapped to the site grid and placed FIRM in the
row's orientation. A tap that a header covers moves to the nearest free sites. The script then checks the
pitch of template/README.md ("Tap pitch against LU.a and LU.b") on the tie centres, which must lie at most
36 um apart and at most 18 um from the row's ends, and it stops the stage otherwise.

## 7. VDDC band blockage

`vddc_blockage.tcl` places a Metal2 routing blockage over each row's VDDC band before global routing
(finding R-5). The blockage is 0.22 um tall and spans the row's full width. It is centred 2.73 um above the
row's lower edge (its VSS rail) in an N row and 0.63 um above it (its VDD rail) in a flipped row, from
`vddc_y`, `vddc_w` and `site_h` of template/mrl.tcl. The fill placed after routing then closes the band
where no wire lies.

`mrl_hdrsw_1` spans an N row and the FS row above it, and its two bands (y = 2.62 to 2.84 um and 3.88 to
4.10 um in the cell) are those two rows' bands. The rows of `mrl_site` therefore set every blockage, and the
rows of `mrl_site_2` add none. The script then checks that the Metal2 shapes of every placed cell's VDDC pin,
both of each header's included, lie within a blockage, and it stops the stage otherwise. With the flip left
out of the band's height, it stops on the first cell in an FS row.

## 8. Supply check

After the fill, `check_supplies.tcl` runs `check_power_grid` on VDDC and VSS, and on VDD without a
terminal (`-dont_require_terminals`), because no pin carries VDD. A shape or an instance pin apart from the
rest of its net stops the final stage (PSM-0069). Before the fill the check would stop on VDDC, because the
band is open in every gap and the taps and cells between gaps are apart from the headers.

## 9. Strap pitch and headers per strap

The header `mrl_hdrsw_1` (cells/mrl_hdrsw_1/README.md) is rated 0.35 mA, at which it drops 2.69% of the
supply at tt and 4.44% at ss (header bench). Its middle VDD rail, Metal1 0.44 um wide, carries 0.44 mA each
way (JMAXM1). Each header feeds its row pair from its strap to half way to the next strap on each side, so a
strap pitch P gives each header 2 rows x P um of cells.

The static current of each latch, VDD and VDDC together at the state that draws more, is given below (hold
bench on the extracted netlist). The VB-ST cells are those redrawn within the device rating, whose MPC cuts
the path that drew 19,770 nA at tt in the paper's stage.

| cell | width (um) | tt (nA) | ss (nA) | tt per um of row (nA/um) |
|---|---|---|---|---|
| mrl_latref_1 | 4.80 | 0.151 | 0.923 | 0.03 |
| mrl_latst_1 | 6.24 | 0.163 | 1.018 | 0.03 |
| mrl_latvbst_1 | 9.12 | 0.212 | 1.202 | 0.02 |
| mrl_rlatvbst_1 | 11.04 | 0.254 | 1.461 | 0.02 |

The VDDC part of a cell's current does not pass the header, so counting it with the VDD part overstates the
header's load. The figures below are computed from the table and are not simulated.

| quantity | tt | ss |
|---|---|---|
| densest load, a row pair of `mrl_latref_1` (nA per um of row) | 0.063 | 0.385 |
| header current at P = 57.6 um (nA) | 3.6 | 22.2 |
| drop across the header at that current (uV) | 0.34 | 3.1 |

Static current no longer bounds the pitch: a header rated 0.35 mA would feed several metres of such rows. P = 57.6 um
(120 sites), the width of the block's core, is used. The drop across the header is the switch's resistance
(94 ohm at tt and 138 ohm at ss, cells/mrl_hdrsw_1/README.md) times the current.

The peak current of a segment while cells switch is not known, because the Liberty has no power tables and
no bench of it is built ("mosretainlatch: architecture", section 9). The pitch above holds for static current
only. The strap widths (0.68 and 0.88 um) are those of the probe in section 9 of the same document and are
not sized for current. The straps carry at most 0.35 mA a header to and from the pins.

## 10. Tests

tests/platform.test runs the tap and blockage scripts with OpenROAD on small databases of bare rows, which
tests/cases/platform builds from the committed LEF. The cases are listed below.

| case (MRL_CASE) | script | layout | expected result |
|---|---|---|---|
| `one_row` | `tap_case.tcl` | one row of 75 sites (36.00 um) | one tap, its tie 18.00 um from each end, and end caps at x = 0 and 35.52 um |
| `one_row_moved` | `tap_case.tcl` | the same row with a fill cell on the tap's right site | the tap moves one site left, its tie 18.48 um from the row's right end, and the step fails |
| `three_taps` | `tap_case.tcl` | one row of 225 sites (108.00 um) | three taps with ties 36.00 um apart |
| `middle_moved` | `tap_case.tcl` | the same row with a fill cell on the middle tap's left site | the middle tap moves one site right, 36.48 um from its left neighbour, and the step fails |
| `flips` | `blockage_case.tcl` | an N and an FS row sharing the VDD rail at 3.36 um, latches in all four orientations and a header over the pair | 2 rows blocked and 6 bands within the blockages |
| `wrong_flip` | `blockage_case.tcl` | the same with an unflipped (R0) `mrl_latvbst_1` in the FS row | its band lies outside every blockage, and the step fails naming it |

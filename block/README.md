# Demo block mrl_demo

## 1. Function

`mrl_demo` is a placed, power-gated and routed block of the library for signoff's `routed` check
("mosretainlatch: architecture", section 9). `make block` builds it with OpenROAD-flow-scripts (ORFS) on the
platform `platform/mrl` (platform/mrl/README.md) into `build/block/`, which is never committed. The block
routes, and signoff's `routed` check passes DRC and LVS on it (section 6).

![the routed block](../doc/mrl_demo.png)

The picture `doc/mrl_demo.png` is drawn by `make picture` from the GDS of the run in section 6.

## 2. Netlist

`mrl_demo.v` is a structural netlist, read without synthesis (SYNTH_NETLIST_FILES). It holds four lanes, and
each lane i is a two-phase shift register of one latch of each kind:

    din[i] -> mrl_latref_1 (PHI1) -> mrl_latst_1 (PHI2) -> mrl_latvbst_1 (PHI1) -> mrl_rlatvbst_1 (PHI2, SLEEP_B) -> dout[i]

The netlist has 16 instances, 4 of each latch, and its last stage is the bank of retention latches. The
flow adds the headers (`mrl_hdrsw_1`, by pdngen), the taps (`mrl_tap_1`) and the fill (`mrl_fill_1`), so
the block holds every row cell built so far.

The block has the pins below. ORFS's pin placer puts the signal pins on Metal2 and Metal3, and pdngen makes
the supply pins on their Metal5 straps.

| pin | direction | function |
|---|---|---|
| `din[3:0]` | input | data into each lane |
| `dout[3:0]` | output | Q of each lane's retention latch |
| PHI1 | input | GATE of the first and third stage |
| PHI2 | input | GATE of the second and fourth stage |
| SLEEP | input | gate of every header, joined by pdngen, with no load in the netlist |
| SLEEP_B | input | SLEEP_B of the four retention latches |
| VDDC | power | always-on supply |
| VSS | ground | ground |

VDD is the switched supply behind the headers and has no pin. SLEEP and SLEEP_B come straight from their
pins ("mosretainlatch: design review of the plan", R-3).

## 3. Flow

`block/flow.sh [DESIGN_CONFIG]` runs ORFS stage by stage with `DESIGN_CONFIG=block/config.mk` by default,
`PLATFORM_DIR=platform/mrl`, `WORK_HOME=build/block` and `NUM_CORES` as `nproc` gives. It copies the final
ODB, GDS and DEF to `build/block/`. `make block` runs it with its log in `build/log/block.log`. The design
settings of `config.mk` are given below.

| variable | value | reason |
|---|---|---|
| DESIGN_NAME, PLATFORM | `mrl_demo`, `mrl` | |
| SYNTH_NETLIST_FILES, VERILOG_FILES | `mrl_demo.v` | no synthesis |
| SDC_FILE | `mrl_demo.sdc` | no clock (below) |
| DIE_AREA | 67.20 x 26.88 um | |
| CORE_AREA | 4.80, 6.72 to 62.40, 20.16 um | 4 rows of 120 sites, with the core's origin on the tracks' grid |
| PRE_FLOORPLAN_TCL | `keep_netlist.tcl` | joins the supply pins, then sets dont_touch on every instance and on SLEEP_B (R-17) |
| PRE_GLOBAL_PLACE_TCL | `keep_sleep.tcl` | sets dont_touch on SLEEP once pdngen has joined the headers to it (R-3) |
| REMOVE_ABC_BUFFERS | 1 | The floorplan stage's `repair_timing` stops at once with no buffer (RSZ-0022). `remove_buffers` runs instead and removes none. |
| GPL_TIMING_DRIVEN | 0 | Global placement then runs no `remove_buffers`. |
| DONT_BUFFER_PORTS | 1 | No cell on the switched VDD may drive SLEEP or SLEEP_B (R-3). |
| SKIP_INCREMENTAL_REPAIR | 1 | No `repair_design` or `repair_timing` runs after global routing. |

ODB connects no pin of a dont_touch instance and no pin to a dont_touch net afterwards. The supply pins are
therefore joined before the instances are kept, and SLEEP is kept only after pdngen.

Two stages of ORFS stop at once on a library with no buffer. `flow.sh` gives each as a copy of the stage
before and prints so.

| stage | ORFS step | stop |
|---|---|---|
| resize (3_4) | `repair_design` | RSZ-0022. The block keeps every instance anyway. |
| CTS (4_1) | `clock_tree_synthesis` | RSZ-0110 (no clock buffer candidates), also with no clock in the SDC |

The SDC declares no clock. The Liberty has no timing tables yet, so a clock would time nothing, and there is
no buffer to build a tree with. PHI1 and PHI2 stay the nets of the netlist, and the router wires them like
the others. Once the Liberty has tables, the phases become clocks in the SDC, and CTS must still leave them
alone until the library has a clock buffer.

Every other stage is ORFS's own. Its do- targets are called, because with SYNTH_NETLIST_FILES the
dependencies of ORFS would remake every stage from synthesis at each call.

## 4. Sleep net check

A cell powered from VDD loses its supply when the headers turn VDD off, and the header gates or SLEEP_B
would then float (R-3). `sleep_drivers.tcl` therefore reads the final database and requires every driver of
the block's SLEEP and SLEEP_B nets, of each header's gate (`mrl_hdrsw_1/SLEEP`) and of each retention
latch's SLEEP_B to be a block pin or an output powered from VDDC. An output is powered from VDDC when its
cell description in char/cells gives the pin `power VDDC`. `make block` runs the check after the flow as

    MRL_ODB=build/block/6_final.odb openroad -no_init -no_splash -exit block/sleep_drivers.tcl

It prints one line a net and exits with 1 on a bad or missing driver, a missing block pin SLEEP or SLEEP_B,
an unconnected gate, or a database that is missing or cannot be read.

tests/sleep_drivers.test runs the check on small unplaced databases that tests/cases/sleep/make_db.tcl
writes from the committed LEF. Each holds the block pins SLEEP and SLEEP_B, two headers and a retention
latch, connected as listed below.

| case (MRL_CASE) | connection | expected result |
|---|---|---|
| `clean` | the pins drive the headers' gates and the latch's SLEEP_B directly | 2 nets checked, 0 problems |
| `buffer_sleep` | an `mrl_latref_1`, powered from VDD, passes SLEEP on to the headers' gates | fails naming `buf_sleep` |
| `buffer_sleep_b` | an `mrl_latref_1` passes SLEEP_B on to the retention latch | fails naming `buf_sleep_b` |
| `no_driver` | the second header's gate is on a net that nothing drives | fails on the net with no driver |

A missing database and a file that is no database also fail.

## 5. Picture

`picture.py` draws the block with KLayout in batch, at every level of the hierarchy, in the kit's colours,
without text and 900 pixels wide. It is run as
`klayout -zz -r block/picture.py -rd gds=GDS -rd lyp=LYP -rd out=PNG` with the variables below.

| variable | content |
|---|---|
| `gds` | the block's final GDS |
| `lyp` | the kit's layer properties |
| `out` | the PNG to write |

## 6. Figures

The figures below come from `make block` and `signoff run signoff/mosretainlatch.toml` on the commit that
redrew the VB-ST cells within the device rating (8 cores), but for the time, which is that of the commit that
mended the pins of `mrl_latref_1` and `mrl_latvbst_1`. The numbers of the final
database were read from `build/block/6_final.odb` with OpenROAD.

| figure | value |
|---|---|
| rows | 4 of `mrl_site` (N, FS, N, FS), 120 sites (57.60 um) each, from y = 6.72 um, and 2 of `mrl_site_2` over the row pairs |
| headers | 2 (pdngen), one under the VDDC strap in each row pair, `PSW_ROW_4_0` at x = 29.28 um over rows 0 and 1 in N and `PSW_ROW_5_0` at the same x over rows 2 and 3 in FS |
| end caps | 8 `mrl_fill_1`, on the first and the last site of each row (platform/mrl/README.md, section 6) |
| taps | 8, 2 a row at x = 18.72 and 47.52 um, with tie centres 28.80 um apart and 14.64 and 14.16 um from the row's ends |
| instances | 16 of the netlist (4 of each latch), 2 headers, 8 taps and 156 `mrl_fill_1` (the 8 end caps among them) |
| core | 57.60 x 13.44 um = 774.144 um2, in a die of 67.20 x 26.88 um |
| utilisation | 419.324 um2 of the netlist (54.2% of the core), and 522.543 um2 (67.5%) with headers (64.512 um2) and taps (38.707 um2), with fill in the rest |
| pin access | `#stdCellPinNoAp = 0`, so every pin of the 70 has an access point |
| detail routing | 22, 4, 5 and 0 violations after its iterations |
| supplies | all shapes of VDDC, VSS and VDD connected (`check_power_grid`, PSM-0040), so VDD is one net |
| VDDC blockage | 4 Metal2 blockages, with the 36 VDDC bands of placed cells within them |
| sleep nets | SLEEP (the headers' gates) and SLEEP_B (the retention latches) driven from their pins alone (`sleep_drivers.tcl`) |
| routed check | every built row cell as now drawn, LVS with 298 devices matched, and no violation in DRC (the kit's KLayout deck) |
| time | `make block` in 47 s wall and 69.6 s CPU (61.0 s user, 8.5 s system) |

## 7. Pin access

The first runs of the flow stopped in routing with DRT-0073, with no access point for the GATE and Q of
`mrl_latref_1` and for the D and GATE of `mrl_latvbst_1`. GATE of `mrl_latref_1` had its Metal1 boxed in
between GATEB's and D's with 0.545 um where a Via1 needs 0.57 um, and its Q lay under the cell's own Metal2.
The D and GATE of `mrl_latvbst_1` lay under the cell's own Metal2. Both cells were drawn again with every
signal pin clear of the cell's Metal2 over a stretch that holds a Via1 and a Metal2 pad of least area
(section "Pins" of cells/mrl_latref_1/README.md and cells/mrl_latvbst_1/README.md).

The placement then put an `mrl_latref_1` at a row's left end, where its P+ Activ, 0.115 um from its side,
broke NW.c and pSD.c in the block's DRC. The platform now places an end cap at both ends of every row.

# Liberty writer

## 1. Function

`liberty.tcl` writes the library's Liberty at tt and ss (`build/lib/tt/mrl.lib` and `build/lib/ss/mrl.lib`)
from the cell descriptions in `cells/` and each cell's built LEF. The header carries the units and thresholds
of the kit's Liberty (delay at 50%, slew from 20% to 80%), the operating conditions and a voltage map of VDD,
VDDC and VSS. Each cell gets its area (the SIZE of its LEF macro), its pg_pins, its pins with direction and
function, the latch group, and the retention or switch-cell attributes where they apply.

The Liberty has no timing, power or capacitance table. These come from the characteriser of
"mosretainlatch: architecture", section 6, which is not built yet. It will run many points in one ngspice
process, one thread a run, on the netlists that `signoff extract` writes. The items of the liberty check
that need the tables stand on signoff/pending.

## 2. Usage

`make lib` runs the writer after `make cells`. It can also be run as
`tclsh char/liberty.tcl [-out DIR] [-lef DIR] [-cells DIR] [CELL ...]`, with the arguments below.

| argument | default | meaning |
|---|---|---|
| `-out DIR` | `build/lib` | folder that receives `tt/mrl.lib` and `ss/mrl.lib` |
| `-lef DIR` | `build/lef` | folder of the cells' LEF, one `CELL.lef` a cell |
| `-cells DIR` | `char/cells` | folder of the cell descriptions, one `CELL.tcl` a cell |
| `CELL ...` | every description | cells to write |

The two corners are those of signoff/mosretainlatch.limits.toml, named as in the kit's Liberty.

| corner | library | voltage (V) | temperature (C) |
|---|---|---|---|
| tt | `mrl_typ_1p20V_25C` | 1.20 | 25 |
| ss | `mrl_slow_1p08V_125C` | 1.08 | 125 |

## 3. Cell descriptions

A description is a Tcl dict, one file a cell, in which comment lines are ignored. It holds the keys below.

| key | contents |
|---|---|
| `pg_pins` | each supply pin with its `pg_type`, and the `direction`, `switch_function` and `pg_function` of a switched supply |
| `pins` | each signal pin with its `direction`, and `function`, `power`, `retention` or `switch_pin` where they apply |
| `latch` | the latch group's `variable`, `enable` and `data_in` |
| `retention` | the `retention_cell` name |
| `switch` | the `switch_cell_type` |
| `physical` | any value, which marks the cell dont_touch and dont_use |

A pin's `power` names its related_power_pin. Without it, the pin is related to the cell's primary_power.
Every pin of a cell with an nwell pg_pin is related to that pin as its bias.

## 4. VDDC in the Liberty

The pg_type of VDDC depends on what the supply does in each cell, as the following table gives.

| cell | pg_type of VDDC | reason |
|---|---|---|
| `mrl_latref_1`, `mrl_latst_1`, `mrl_latvbst_1` | nwell | It biases the PMOS bodies and feeds nothing else. |
| `mrl_rlatvbst_1` | backup_power | The keeper and the logic of SLEEP_B run from it, and SLEEP_B's related_power_pin is VDDC. |
| `mrl_hdrsw_1` | primary_power | It is the unswitched supply. VDD is the internal_power output, off while SLEEP = 1. |
| `mrl_tap_1`, `mrl_fill_1` | primary_power | The cells carry only rails and the band, and both are dont_use. |

SLEEP_B is the retention pin of `mrl_rlatvbst_1` (class save_restore, disable value 1), so the state is kept
while SLEEP_B = 0.

## 5. Errors and tests

The writer stops, names the cell and writes no Liberty in any of these cases:

- The description is missing, is no Tcl dict or has an unknown key.
- `pg_pins` or `pins` is missing or is no dict, or a pin is no dict.
- A pg_pin has no known pg_type, or a pin has no direction.
- A function, a latch enable or a data_in names no pin, or a pin's `power` names no pg_pin.
- The LEF is missing or has no SIZE for the cell.

tests/liberty.test runs the writer on the descriptions in tests/cases/liberty, each with a renamed copy of
the committed LEF of `mrl_latref_1`. The cases are listed below.

| case | description | expected result |
|---|---|---|
| `mrl_good_1` | a latch described as the library's latches are | area 16.1280 um2 (4.80 x 3.36 um) at tt and ss, corner figures and latch group as written |
| `mrl_nodir_1` | GATE has no direction | fails naming the cell and the pin |
| `mrl_badfn_1` | Q's function names CLK | fails naming the cell and CLK |
| `mrl_badenable_1` | the latch enable names SLEEP_B | fails naming the cell and SLEEP_B |
| `mrl_garbled_1` | an open brace and an odd count of words | fails naming the cell |
| `mrl_badkey_1` | an unknown key `timing` | fails naming the cell and the key |
| `mrl_none_1` | no description | fails naming the cell |

A missing LEF also fails, naming the cell, and a run with one failing cell writes no Liberty.

## 6. Rule for a latch's setup and hold (second review of the plan, case 2)

A latch's constraints belong to GATE falling. GATE-to-Q delay starts at GATE rising, so its push-out measures
neither: a D change while the latch is still open is captured with an unchanged GATE-to-Q (a hold of -1 ns
or less would be accepted), and a late but safe D pushes GATE-to-Q out (setup would follow the bench's pulse
width and forbid time borrowing). So:

- setup is searched on the D-to-Q push-out;
- hold is searched on a stated limit of disturbance at Q;
- for both, a point passes only when N1 and Q hold the intended value well after GATE has fallen;
- the plain sweep that checks the setup search uses the same criterion.

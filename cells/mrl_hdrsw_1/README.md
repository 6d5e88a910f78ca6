# mrl_hdrsw_1

mrl_hdrsw_1 is the header power switch of the mosretainlatch library. Its PMOS fingers join the switched VDD
rail to the always-on supply VDDC. The cell is double height, on the site `mrl_site_2` (0.48 x 6.72 um), and
ten sites wide, 4.80 x 6.72 um.

## 1. Function

SLEEP = 0 joins VDD to VDDC, and SLEEP = 1 turns VDD off, as the function table gives.

| SLEEP | VDD |
|---|---|
| 0 | joined to VDDC through about 94 ohm at tt, 138 ohm at ss |
| 1 | off, with VDDC leaking 0.77 nA into a grounded VDD at tt and 8.29 nA at ss |

OpenROAD's pdngen inserts the cell as its power switch at each VDDC strap in each row pair, with
`define_power_switch_cell -name mrl_hdrsw_1 -control SLEEP -power_switchable VDD -power VDDC -ground VSS`
("mosretainlatch: architecture", section 9). pdngen inserts no switch cell that spans fewer than two rows
("mosretainlatch: design review of the plan", finding R-12). The cell therefore spans a row pair, whose
lower row's VDD rail and upper row's, mirrored about it, are the one middle rail.

## 2. Pins

The pins are listed below with their places in the layout.

| pin | direction | layer | place (um) |
|---|---|---|---|
| SLEEP | input | Metal1 | x = 0.485 to 4.315, y = 1.39 to 1.55 and 5.17 to 5.33, one net through the gates |
| VDD | power | Metal1 | middle rail, y = 3.14 to 3.58, full width, with the four drain columns |
| VSS | ground | Metal1 | bottom rail, y = -0.22 to 0.22, and top rail, y = 6.50 to 6.94, full width |
| VDDC | power | Metal2 | bands, y = 2.62 to 2.84 and 3.88 to 4.10, full width |

## 3. Devices

The cell contains one PMOS, with its sources on VDDC, its drains on VDD and its gates on SLEEP.

| name | type | W (um) | L (um) | fingers | role |
|---|---|---|---|---|---|
| XMP0 | sg13_lv_pmos | 21.92 | 0.13 | 8, 2.74 um each | VDDC to VDD, gate SLEEP |

The body is on VDDC (the NWell). There is no NMOS, and VSS is only the two outer rails.

## 4. Figures

The header bench (benches/header.sp, `signoff sim signoff/mosretainlatch.toml header`) runs on the netlist
of `signoff extract signoff/mosretainlatch.toml mrl_hdrsw_1` (Magic, wiring capacitance, no resistance) with
the kit's models, in ngspice 45 on one thread. The corner tt is 1.2 V at 25 C and ss is 1.08 V at 125 C.
The table gives the bench's figures and the specification row that each one meets.

| figure | tt | ss | row |
|---|---|---|---|
| rated_ma (mA) | 0.35 | 0.35 | header_rated, at least 0.25 |
| drop_pct (% of VDDC) | 2.69 | 4.44 | header_drop, at most 5 |
| off_leak_na (nA), SLEEP = 1, VDD at 0 V | 0.769 | 8.287 | header_off_leak, at most 100 (stretch) |
| wake_ns (ns), 1 pF on VDD | 0.423 | 0.643 | header_wake, at most 20 (stretch) |

For wake_ns, VDD starts at 0 V with the stated domain capacitance of 1 pF and no load, and SLEEP falls in
50 ps. The figure is the time from SLEEP at 50% to VDD at 95% of VDDC. 1 pF is the stated domain of one
header, chosen as about 200 cells at 5 fF each on VDD. It is an estimate and was not extracted from a block.

An RC estimate of wake_ns at ss gives 138 ohm x 1 pF = 0.14 ns, and 95% takes 3 RC = 0.41 ns with the
switch linear all the way. The bench's 0.64 ns also includes SLEEP's fall and the switch's start in
saturation.

The retention bench (benches/retention.sp) drives the VDD of each retention latch through one of these
headers.

## 5. Area

The cell's size is given below.

| cell | sites | width x height (um) | area (um2) |
|---|---|---|---|
| mrl_hdrsw_1 | 10 (double height) | 4.80 x 6.72 | 32.256 |

32.256 um2 is the figure `mrl_hdrsw_1.area_um2` of `signoff run signoff/mosretainlatch.toml`.

## 6. Layout

Magic builds the cell from its layout script on the double-height site ("The mosretainlatch template",
template/README.md, section "Double-height site"). The cell is symmetric about the VDD rail at y = 3.36 and
about x = 2.40, so it fits a row pair in either flip.

One Activ spans the NWell of the row pair, at x = 0.21 to 4.59 and y = 1.99 to 4.73. It fills the whole PMOS
window and keeps NW.c inside the NWell, which runs from y = 1.68 to 5.04. Each finger is 2.74 um wide, and
8 fingers give W = 21.92 um. Along the Activ, source and drain columns alternate between the gates
(VDDC, SLEEP, VDD, SLEEP, VDDC and so on), with eight gates between five source columns on VDDC and four
drain columns on VDD.

The columns and gates are placed as follows:
- Contact columns stand at x = 0.36 + 0.51k for k = 0 to 8, and gates at x = 0.615 + 0.51k for k = 0 to 7,
  on the contacted pitch of 0.51 um.
- The sources on VDDC, at x = 0.36, 1.38, 2.40, 3.42 and 4.44, have three contacts below the VDD rail
  (y = 2.06 to 2.91) and three above it (3.81 to 4.66). The Metal1 of each half ends 0.18 um from the rail
  (M1.b) and reaches its VDDC band through a Via1 at y = 2.73 or 3.99.
- The drains on VDD, at x = 0.87, 1.89, 2.91 and 3.93, have eight contacts from y = 2.06 to 4.66. Their
  Metal1, from y = 2.01 to 4.71, crosses the VDD rail.
- The gates are GatPoly from y = 1.32 to 5.40. In each half, a bar 0.30 um tall (y = 1.32 to 1.62 and 5.10
  to 5.40) joins them and carries a poly contact over every gate. Metal1 on the tracks at y = 1.47 and 5.25
  joins the contacts of each half, and the two halves are one net through the gates.

The cell has no tie, and its NWell takes VDDC from the taps of the rows beside it. The lvs check matches the
PMOS body on VDDC (1 device and 4 ports).

## 7. Sizes and rating

The header is sized by two rows of the specification. `header_rated` is the load current at which the drop
is stated, and `header_drop` is VDDC minus VDD at that current, at tt and ss. Section 4 gives both with
their limits. The header is rated at 0.35 mA.

A run of the extracted header at ss with VDD held at 5% under VDDC drew 0.392 mA, which makes the switch
54 mV / 0.392 mA = 138 ohm. At 0.35 mA this gives 0.35 mA x 138 ohm = 48.2 mV, 4.46% of 1.08 V, against the
bench's 4.44%.

Eight fingers of the tallest Activ that the NWell holds (2.74 um, with NW.c and pSD.i inside the merged wells
of the row pair) fill ten sites. At 0.35 mA the drop at ss leaves a margin of 0.6% of the supply.

The ceiling of the rating is set by the rails. The middle VDD rail is Metal1 0.44 um wide and is rated for
0.44 mA each way along the row (JMAXM1, 1 mA/um, from "The mosretainlatch template", template/README.md).
Each VDDC band is rated for 0.6 mA (IMAXM2). 0.35 mA fits a header that feeds its row pair to one side.

The row segment that a header can feed is the set of cells between two headers of a row pair whose summed
peak current stays within 0.35 mA ("mosretainlatch: design review of the plan", finding R-9). For static
current alone at tt (hold bench), every latch draws under 2 nA, so static current never uses it up. The strap pitch of a block follows from a bench of its segment's peak current,
which comes with the block ("mosretainlatch: architecture", section 9).

# mrl_latref_1

mrl_latref_1 is the reference latch of "Voltage Bootstrapped Schmitt Trigger based Radiation Hardened Latch
design for Reliable Circuits" (GLSVLSI 2021), section 2.1, drawn on the mosretainlatch template. It is a
positive-level D latch of 12 transistors in ten sites.

## 1. Function

The latch is transparent while GATE = 1 and holds while GATE = 0, as the function table gives.

| GATE | D | Q |
|---|---|---|
| 1 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | x | Q before GATE fell |

While GATE = 1, TG1 passes D to N1, and I1 and I2 give Q = D. While GATE = 0, TG1 is off and TG2 closes the
loop N1 -> I1 -> NQ -> I3 -> N2 -> TG2 -> N1. I2 drives Q from NQ in both modes.

In the paper, CLKB comes from outside the latch. Here the inverter I0 makes GATEB from GATE, and the cell has
one clock pin. Every PMOS body is on VDDC and every NMOS body on VSS, following the template's wells. The
PMOS sources are on VDD, and only the bodies are on VDDC.

### 1.1 Sources of the circuit

Section 2.1 of the paper names the nodes, but its Figure 1, which holds the circuit, is not in the text. The
connections are those of "mosretainlatch: architecture", section 2. The table gives the source of each
connection, with the paper and the architecture cited by section.

| connection | source | text |
|---|---|---|
| pins D and Q | paper, 2.1 | "Here D and Q denote the input and output nodes" |
| GATE and GATEB for CLK and CLKB | paper, 2.1 | "CLK and CLKB are the system clock" |
| inner nets N1, N2, NQ | paper, 2.1 | "N1, N2 and NQ are the internal nodes of the latch" |
| transparent while GATE = 1 | architecture, 2 | "Transparent while GATE = 1 (the paper's CLK)" |
| TG1 from D to N1, TG2 from N2 to N1 | architecture, 2 | "TG1 passes D to N1 while GATE = 1; TG2 passes N2 to N1 while GATE = 0" |
| I0 makes GATEB inside the cell | architecture, 2 | "A local inverter makes GATEB" |
| I1, I2, I3 | architecture, 2 | "I1: N1 to NQ. I2: NQ to Q (the output). I3: NQ to N2 (the feedback)" |
| I1 is a plain inverter | architecture, 2 | "reference: a CMOS inverter" |
| device types and L | architecture, 2 | "Devices are `sg13_lv_nmos` and `sg13_lv_pmos`, L = 0.13 um" |
| PMOS bodies on VDDC, NMOS bodies on VSS | architecture, 3 | "every PMOS body is VDDC; every NMOS body is VSS" |

### 1.2 Models

The Verilog model `cells/mrl_latref_1/mrl_latref_1.v` writes the function with the project's UDP
`mrl_latch` (`cells/mrl_udp.v`), in the style of the kit's models. It has no delays and no power pins. The
delays will come from the characteriser's Liberty tables ("mosretainlatch: design review of the plan",
finding R-13). The model includes `../mrl_udp.v`, and a simulator must have the cell's folder on its include
path (`-I cells/mrl_latref_1`), as signoff's logic check gives it to iverilog.

The Liberty description is `char/cells/mrl_latref_1.tcl`. `char/liberty.tcl` writes it at tt and ss, with no
tables yet. The logic check of `signoff run` simulates the extracted cell against the Verilog model and the
Liberty function at tt and ss, and 18 steps agree at each corner.

## 2. Pins

The pins are listed below with their places in the layout.

| pin | direction | layer | place (um) |
|---|---|---|---|
| D | input | Metal1 | x = 1.40 to 1.56, y = 0.40 to 2.96 |
| GATE | input | Metal1 | x = 0.185 to 0.345, y = 0.97 to 1.97 |
| Q | output | Metal1 | x = 3.44 to 3.60, y = 0.40 to 2.96 |
| VDD | power | Metal1 | top rail, y = 3.14 to 3.58 |
| VSS | ground | Metal1 | bottom rail, y = -0.22 to 0.22 |
| VDDC | power | Metal2 | band, y = 2.62 to 2.84, full width |

Each signal pin leaves room in the LEF for a router's Via1 under a vertical Metal2 strip of least area
(0.20 x 0.72 um). The Via1's Metal1 pad (0.21 x 0.29 um, end caps along y) keeps M1.b (0.18 um) to the other
Metal1 of the cell, and the strip keeps Mn.b (0.21 um) to the other Metal2 of the cell and to the VDDC band.
The via centres that meet both spacings are the following.

| pin | x (um) | y (um) |
|---|---|---|
| D | 1.48 | 0.55 to 2.26 |
| GATE | 0.24 (a Metal2 track) or 0.265 | 1.11 to 1.87 |
| Q | 3.52 | 0.99 to 2.26 |
| Q | 3.60 (a Metal2 track) | 1.85 to 2.26 |

No Metal2 of the cell crosses the column of D or GATE, because GATEB reaches TG1's PMOS gate in GatPoly under
D's column. NQ reaches the gates of I3 and I2 in GatPoly under Q's column, and N1 crosses Q once, in the
NMOS row. Q's column is free of Metal2 from y = 0.84 to 2.41 um, between N1's run (to 0.63) and
the band (from 2.62).

## 3. Devices

The cell contains the twelve transistors below, one finger each.

| name | type | W (um) | L (um) | role |
|---|---|---|---|---|
| XMN0 | sg13_lv_nmos | 0.50 | 0.13 | I0 pull-down, GATEB = not GATE |
| XMP0 | sg13_lv_pmos | 0.72 | 0.13 | I0 pull-up |
| XMN1 | sg13_lv_nmos | 0.50 | 0.13 | TG1, gate GATE, D to N1 |
| XMP1 | sg13_lv_pmos | 0.72 | 0.13 | TG1, gate GATEB, D to N1 |
| XMN2 | sg13_lv_nmos | 0.50 | 0.13 | TG2, gate GATEB, N2 to N1 |
| XMP2 | sg13_lv_pmos | 0.72 | 0.13 | TG2, gate GATE, N2 to N1 |
| XMN3 | sg13_lv_nmos | 0.50 | 0.13 | I1 pull-down, N1 to NQ |
| XMP3 | sg13_lv_pmos | 0.72 | 0.13 | I1 pull-up |
| XMN4 | sg13_lv_nmos | 0.50 | 0.13 | I3 pull-down, NQ to N2 (feedback) |
| XMP4 | sg13_lv_pmos | 0.72 | 0.13 | I3 pull-up |
| XMN5 | sg13_lv_nmos | 0.50 | 0.13 | I2 pull-down, NQ to Q (output) |
| XMP5 | sg13_lv_pmos | 0.72 | 0.13 | I2 pull-up |

## 4. Figures

Every figure was simulated on the netlist of `signoff extract signoff/mosretainlatch.toml mrl_latref_1`
(Magic, wiring capacitance, no resistance) with the kit's models, in ngspice 45 on one thread.

### 4.1 Static hold

The hold bench (`signoff sim signoff/mosretainlatch.toml hold --corner tt` and `--corner ss`) puts the latch
in hold with GATE = 0 and D at the rail opposite the stored value. VDDC is tied to VDD, and each state is a
DC operating point. The bench gives the following results.

| corner | ref_ok | Q, stored 1 (V) | Q, stored 0 (V) | ref_static_na_1 (nA) | ref_static_na_0 (nA) |
|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 1 | 1.2000 | 5.6e-8 | 0.151 | 0.137 |
| ss, 1.08 V, 125 C | 1 | 1.0800 | 6.5e-7 | 0.848 | 0.923 |

### 4.2 Transient check

`tclsh study/run.tcl latch mrl_latref_1` runs the decks study/latch/tran.sp and vm.sp, which
study/latch/prepare.tcl points at this cell. It is not a signoff bench. The decks read the extracted netlist
of the ten-site layout with the kit's `cornerMOSlv.lib`, at `mos_tt`, 25 C and 1.2 V or at `mos_ss`, 125 C
and 1.08 V, beside the kit's .spiceinit with `set num_threads=1`. Q is loaded with 5 fF, the inputs ramp
from 0 to 100% in 50 ps, the largest step is 2 ps, and delays are taken from 50% to 50%.

The inputs follow this sequence:
1. GATE = 1 while D rises and falls.
2. GATE falls with Q = 1, and D toggles three times, ending at 0.
3. GATE rises.
4. GATE falls with Q = 0, and D toggles three times, ending at 1.
5. GATE rises.

The transient gives the figures below.

| figure | tt | ss |
|---|---|---|
| D to Q, Q rising (ps) | 108.7 | 170.1 |
| D to Q, Q falling (ps) | 105.9 | 164.8 |
| GATE to Q, Q rising (ps) | 136.4 | 214.5 |
| GATE to Q, Q falling (ps) | 113.3 | 176.5 |
| least Q while holding 1, D toggling (V) | 1.19984 | 1.07979 |
| greatest Q while holding 0, D toggling (mV) | 0.16 | 0.23 |
| VDD + VDDC current, holding 1, D = 0 (nA) | 0.151 | 0.848 |
| VDD + VDDC current, holding 0, D = 1 (nA) | 0.137 | 0.923 |

A run of the same deck at tt with a largest step of 1 ps moved no delay by more than 0.01 ps. That run was
made on the netlist of the first layout, which had a 0.30 um VDDC band.

The supply currents of the transient are read 3.9 ns after D last moved. They equal those of the hold bench
to 3 digits and are a second simulation of the hold bench's current figure.

### 4.3 Switching threshold

The switching threshold is the D at which v(NQ) = v(N1) with GATE = 1. A DC sweep of D in 0.1 mV steps, the
first version of vm.sp, gave 0.604 V at tt and 0.545 V at ss. vm.sp now ramps D from 0 to VDD in 1 us and
back. In that run the crossings are 0.606 V rising and 0.603 V falling at tt, and 0.548 V rising and
0.543 V falling at ss. The inverter has no hysteresis, and the ramp lags by 2 to 3 mV.

## 5. Area

The cell is compared below with the kit's latch sg13g2_dlhq_1, whose size is taken from the kit's LEF.

| cell | sites | width x height (um) | area (um2) |
|---|---|---|---|
| mrl_latref_1 | 10 | 4.80 x 3.36 | 16.128 |
| sg13g2_dlhq_1 (kit LEF) | - | 8.16 x 3.78 | 30.845 |

16.128 um2 is the figure `mrl_latref_1.area_um2` of `signoff run signoff/mosretainlatch.toml --only lvs`,
52.3% of the kit cell. The width of 4.80 um is 58.8% of the kit cell's 8.16 um.

The row `area_ref` of `signoff run signoff/mosretainlatch.toml --only spec` prints 18.672 um2, the bounding
box of the drawn layout. The box is 4.80 x 3.89 um, from the lower edge of the VSS rail (y = -0.22) to the
upper edge of the NWell (y = 3.67). Both figures are under the row's limit of 30.84 um2.

## 6. Layout

Magic builds the cell from its layout script on the template. The cell has three Activ islands, each with an
NMOS row below and a PMOS row above. The table gives their contacts and gates from left to right, with each
gate in brackets.

| island | NMOS row | PMOS row |
|---|---|---|
| I0 | VSS [GATE] GATEB | VDD [GATE] GATEB |
| TG1, TG2, I3, I2 | D [GATE] N1 [GATEB] N2 [NQ] VSS [NQ] Q | D [GATEB] N1 [GATE] N2 [NQ] VDD [NQ] Q |
| I1 | NQ [N1] VSS | NQ [N1] VDD |

The two transmission gates share N1 and swap their gates between the rows. GATE therefore crosses in
GatPoly, with a jog between the rows, and GATEB crosses in Metal1 over it, between two poly contacts.

Activ lies 0.115 um from the left edge and 0.11 um from the right, more than half of Act.b (0.105 um).
Sources reach their rails on Metal1 in three columns.

The cell has no tie. Its NWell floats in the cell and takes VDDC from the taps of the row. The lvs check
matches every PMOS body on VDDC all the same (12 devices and 6 ports). Risk R4 of "mosretainlatch:
architecture" (section 12), signoff misreading the tapless well, did not arise for this cell.

### 6.1 Wiring between the rows

The nets between the rows are drawn as follows:
- The GATE pin's poly contact stands over I0's VSS column (x = 0.265 um), where the gap holds no other
  Metal1, as in `mrl_latst_1`.
- GATEB reaches TG1's PMOS gate through a poly contact 0.14 um right of I0's drain column and GatPoly at
  y = 1.82 um, under D's column. The Metal1 step carries GATEB on to TG2's NMOS gate.
- NQ runs in GatPoly at y = 1.42 um from I3's gate through I2's gate, under Q's column, to a poly contact
  0.14 um left of I1's drain column, whose Metal1 joins it. The contact keeps Gat.b (0.18 um) to I1's gate
  and M1.b to a Via1 pad on Q (0.185 um).
- N1 is joined on Metal2 between its two contacts over the N1 column (x = 1.99 um, y = 0.53 to 2.24 um). The
  Metal2 runs on through the NMOS row at y = 0.53 um to a poly contact on I1's gate over I1's VSS column.
  It is the only Metal2 of the cell besides the VDDC band.

N1 (Metal2), NQ, N2 and GATEB (Metal1) carry labels in the top cell, so that benches can probe them under a
layout fault.

## 7. Sizes and the study behind them

The cell is sized for 1.2 V at tt and ss.

The latch needs no write ratio. TG1 and TG2 take complementary gates, and TG2 is off whenever TG1 passes D.
The loop never fights the D path, and no device is sized for D to overwrite the feedback.

The widths follow from the template's device windows. NMOS Activ lies within y = 0.30 to 1.23 um and PMOS
Activ within y = 2.13 to 3.06 um. The NMOS W of 0.50 um sits at the bottom of its window (y = 0.30 to 0.80)
and the PMOS W of 0.72 um at the top of its window (y = 2.34 to 3.06). The 1.54 um between the rows holds
the GATE and GATEB crossing and the gate connections of NQ and N1, at the heights below.

| net | shape | y (um) |
|---|---|---|
| GATE | GatPoly run | 1.10 |
| GATE | jog | 1.42 |
| GATE | pin contact | 1.47 |
| GATEB | poly contacts | 1.02 and 1.82 |
| GATEB | GatPoly run | 1.82 |
| NQ | GatPoly run and poly contact | 1.42 |
| N1 | poly contact on I1's gate | 1.42 |

The PMOS to NMOS ratio is 0.72/0.50 = 1.44. I1's switching threshold is then 0.604 V at tt (50.4% of
1.2 V) and 0.545 V at ss (50.5% of 1.08 V), and the D-to-Q rise and fall delays differ by 2.6% at tt and
3.1% at ss (section 4).

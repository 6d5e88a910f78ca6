# mrl_latst_1

mrl_latst_1 is the Schmitt-trigger (ST) latch of "Voltage Bootstrapped Schmitt Trigger based Radiation
Hardened Latch design for Reliable Circuits" (GLSVLSI 2021), section 2.2, drawn on the mosretainlatch
template. It is a positive-level D latch of 16 transistors in thirteen sites.

## 1. Function

The latch is transparent while GATE = 1 and holds while GATE = 0, as the function table gives.

| GATE | D | Q |
|---|---|---|
| 1 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | x | Q before GATE fell |

The frame is that of `mrl_latref_1`. TG1 passes D to N1 while GATE = 1, and TG2 closes the loop
N1 -> I1 -> NQ -> I3 -> N2 -> TG2 -> N1 while GATE = 0. I2 drives Q from NQ, and Q = D while the latch is
transparent. I0 makes GATEB from GATE inside the cell.

I1 is a 6-transistor CMOS Schmitt trigger. Its hysteresis keeps NQ while a pulse on N1 stays between its
two thresholds. X is the middle of its NMOS stack, charged from VDD by a feedback NMOS whose gate is NQ. Y is
the middle of its PMOS stack, discharged to VSS by a feedback PMOS whose gate is NQ. Every PMOS body is on
VDDC and every NMOS body on VSS, following the template's wells.

### 1.1 Sources of the circuit

Section 2.2 of the paper describes the latch, but its Figure 2, which holds the circuit, is not in the text.
The connections are those of "mosretainlatch: architecture", section 2. The table gives the source of each
connection, with the paper and the architecture cited by section.

| connection | source | text |
|---|---|---|
| the frame of the reference latch | paper, 2.2 | "a 6 transistors based ST circuit is used in place of the I1 inverter in the reference latch with the feedback loop consisting of inverter I3 and a transmission gate" |
| X is charged while NQ is high | paper, 2.2 | "When internal node N1 is low and node NQ is high, node x is charged" |
| X in the NMOS stack, charged from VDD by an NMOS whose gate is NQ | architecture, 2 | "X is the middle of the NMOS stack (charged by a feedback NMOS from VDD, gate NQ)" |
| Y in the PMOS stack, discharged to VSS by a PMOS whose gate is NQ | architecture, 2 | "Y the middle of the PMOS stack (discharged by a feedback PMOS to VSS, gate NQ)" |
| the rest of the frame, devices, L and bodies | architecture, 2 and 3 | as for `mrl_latref_1` |

### 1.2 Models

The Verilog model `cells/mrl_latst_1/mrl_latst_1.v` writes the function with the project's UDP `mrl_latch`
(`cells/mrl_udp.v`), in the style of the kit's models. It has no delays and no power pins. The delays will
come from the characteriser's Liberty tables ("mosretainlatch: design review of the plan", finding R-13).
The model includes `../mrl_udp.v`, and a simulator must have the cell's folder on its include path
(`-I cells/mrl_latst_1`), as signoff's logic check gives it to iverilog.

The Liberty description is `char/cells/mrl_latst_1.tcl`. `char/liberty.tcl` writes it at tt and ss, with no
tables yet. The logic check of `signoff run` simulates the extracted cell against the Verilog model and the
Liberty function at tt and ss, and 18 steps agree at each corner.

## 2. Pins

The pins are listed below with their places in the layout.

| pin | direction | layer | place (um) |
|---|---|---|---|
| D | input | Metal1 | x = 1.255 to 1.415, y = 0.40 to 2.96 |
| GATE | input | Metal1 | x = 0.235 to 0.395, y = 0.97 to 1.97 |
| Q | output | Metal1 | x = 5.845 to 6.005, y = 0.40 to 1.80 |
| VDD | power | Metal1 | top rail, y = 3.14 to 3.58 |
| VSS | ground | Metal1 | bottom rail, y = -0.22 to 0.22 |
| VDDC | power | Metal2 | band, y = 2.62 to 2.84, full width |

Magic's `lef write` gives a pin all the metal of its net. Q's PIN in the LEF also holds XMP5's drain column
(x = 4.315 to 4.475, y = 1.905 to 2.96) and the Metal2 between the two (y = 1.70 to 1.90).

## 3. Devices

The cell contains the sixteen transistors below, one finger each.

| name | type | W (um) | L (um) | role |
|---|---|---|---|---|
| XMN0 | sg13_lv_nmos | 0.50 | 0.13 | I0 pull-down, GATEB = not GATE |
| XMP0 | sg13_lv_pmos | 0.72 | 0.13 | I0 pull-up |
| XMN1 | sg13_lv_nmos | 0.50 | 0.13 | TG1, gate GATE, D to N1 |
| XMP1 | sg13_lv_pmos | 0.72 | 0.13 | TG1, gate GATEB, D to N1 |
| XMN2 | sg13_lv_nmos | 0.50 | 0.13 | TG2, gate GATEB, N2 to N1 |
| XMP2 | sg13_lv_pmos | 0.72 | 0.13 | TG2, gate GATE, N2 to N1 |
| XMN3 | sg13_lv_nmos | 0.50 | 0.13 | I1, lower NMOS of the stack, VSS to X, gate N1 |
| XMN6 | sg13_lv_nmos | 0.50 | 0.13 | I1, upper NMOS of the stack, X to NQ, gate N1 |
| XMN7 | sg13_lv_nmos | 0.30 | 0.13 | I1, feedback NMOS, VDD to X, gate NQ |
| XMP3 | sg13_lv_pmos | 0.72 | 0.13 | I1, upper PMOS of the stack, VDD to Y, gate N1 |
| XMP6 | sg13_lv_pmos | 0.72 | 0.13 | I1, lower PMOS of the stack, Y to NQ, gate N1 |
| XMP7 | sg13_lv_pmos | 0.30 | 0.13 | I1, feedback PMOS, Y to VSS, gate NQ |
| XMN4 | sg13_lv_nmos | 0.50 | 0.13 | I3 pull-down, NQ to N2 (feedback) |
| XMP4 | sg13_lv_pmos | 0.72 | 0.13 | I3 pull-up |
| XMN5 | sg13_lv_nmos | 0.50 | 0.13 | I2 pull-down, NQ to Q (output) |
| XMP5 | sg13_lv_pmos | 0.72 | 0.13 | I2 pull-up |

## 4. Figures

Every figure was simulated on the netlist of `signoff extract signoff/mosretainlatch.toml mrl_latst_1`
(Magic, wiring capacitance, no resistance) with the kit's models, in ngspice 45 on one thread.

### 4.1 Static hold

The hold bench (`signoff sim signoff/mosretainlatch.toml hold --corner tt` and `--corner ss`, and the same
bench in `signoff run`) puts the latch in hold with GATE = 0 and D at the rail opposite the stored value.
VDDC is tied to VDD, and each state is a DC operating point. The bench gives the following results.

| corner | st_ok | Q, stored 1 (V) | Q, stored 0 (V) | st_static_na_1 (nA) | st_static_na_0 (nA) |
|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 1 | 1.2000 | 5.6e-8 | 0.163 | 0.159 |
| ss, 1.08 V, 125 C | 1 | 1.0800 | 6.5e-7 | 1.012 | 1.018 |

In the state with NQ low, XMP7 can pull Y down only to about its threshold. The levels that the hold bench
prints put Y at 0.218 V at tt and 0.241 V at ss. With NQ high, XMN7 holds X at 1.011 V at tt.

### 4.2 Transient check

`tclsh study/run.tcl latch mrl_latst_1` runs the decks study/latch/tran.sp and vm.sp, as for
`mrl_latref_1`. It is not a signoff bench. The decks read the extracted netlist with the kit's
`cornerMOSlv.lib`, at `mos_tt`, 25 C and 1.2 V or at `mos_ss`, 125 C and 1.08 V, on one thread. Q is loaded
with 5 fF, the inputs ramp from 0 to 100% in 50 ps, the largest step is 2 ps, and delays are taken from 50%
to 50%. GATE and D follow the same sequence as for `mrl_latref_1`. The transient gives the figures below.

| figure | tt | ss |
|---|---|---|
| D to Q, Q rising (ps) | 190.0 | 302.5 |
| D to Q, Q falling (ps) | 204.0 | 321.5 |
| GATE to Q, Q rising (ps) | 217.5 | 344.9 |
| GATE to Q, Q falling (ps) | 215.7 | 338.9 |
| least Q while holding 1, D toggling (V) | 1.19977 | 1.07972 |
| greatest Q while holding 0, D toggling (mV) | 0.20 | 0.27 |
| threshold of I1, D rising (V) | 0.756 | 0.682 |
| threshold of I1, D falling (V) | 0.484 | 0.438 |

In the same decks, D to Q is 75 to 93% slower than in `mrl_latref_1` at tt (190.0 and 204.0 ps against 108.7
and 105.9 ps). Table 1 of the paper also has the ST latch slower than the reference, with 1.9 ns against
1.2 ns from D to Q at 1 V in its 65 nm process.

The thresholds are the D at which v(NQ) = v(N1) as vm.sp ramps D from 0 to VDD in 1 us and back, with
GATE = 1. The ramp lags by 2 to 3 mV (see `mrl_latref_1`).

The supply current of the transient does not check the hold bench's figure for this cell. Read 3.9 ns after
D last moved, it is 5.1 nA while holding 1 (2.58 nA from VDD and 2.53 nA from VDDC) and 2.48 nA while
holding 0, against the bench's 0.163 and 0.159 nA. The same deck with `reltol=1e-5 abstol=1e-15` read the
same. A scratch deck at tt that stores 1 with no toggling of D read 0.19 nA from VDD 3.9 ns after D fell and
0.04 nA after 3 us with those tolerances, and 4 to 13 nA with the defaults of ngspice. The reading of the
transient thus follows what D did before it. For `mrl_latref_1` it equalled the bench's to 3 digits.

## 5. Area

The cell is compared below with the reference latch and with the kit's latch sg13g2_dlhq_1, whose size is
taken from the kit's LEF.

| cell | sites | width x height (um) | area (um2) |
|---|---|---|---|
| mrl_latst_1 | 13 | 6.24 x 3.36 | 20.966 |
| mrl_latref_1 | 10 | 4.80 x 3.36 | 16.128 |
| sg13g2_dlhq_1 (kit LEF) | - | 8.16 x 3.78 | 30.845 |

20.966 um2 is the figure `mrl_latst_1.area_um2` of `signoff run signoff/mosretainlatch.toml`. It is 68.0% of
the kit cell and 130% of the reference latch. The drawn bounding box, with the NWell 0.31 um past the top
edge, is 6.24 x 3.89 = 24.27 um2. The specification has no area row for this latch.

## 6. Layout

Magic builds the cell from its layout script on the template. Twelve contact columns, c1 to c12, stand
0.51 um apart from x = 0.315 to 5.925 um, on four Activ islands. Each island has an NMOS row below and a
PMOS row above. The table gives their contacts and gates from left to right, with each gate in brackets.

| island | columns | NMOS row | PMOS row |
|---|---|---|---|
| I0 | c1 to c2 | VSS [GATE] GATEB | VDD [GATE] GATEB |
| TG1, TG2, I3 and I1's stacks | c3 to c8 | D [GATE] N1 [GATEB] N2 [NQ] VSS [N1] X [N1] NQ | D [GATEB] N1 [GATE] N2 [NQ] VDD [N1] Y [N1] NQ |
| XMN7 under XMP5 | c9 to c10 | X [NQ] VDD | Q [NQ] VDD |
| XMN5 under XMP7 | c11 to c12 | VSS [NQ] Q | VSS [NQ] Y |

I1's two stacks share the island of the transmission gates and I3, and the feedback devices stand beside
I2's. XMN7 (W = 0.30 um) has its Activ at y = 0.50 to 0.80 and XMP7 (W = 0.30 um) at y = 2.34 to 2.64. The
transmission gates are drawn by `mrl::gateb_cross`. GATE crosses in GatPoly, with a jog between the rows,
and GATEB crosses in Metal1 over it, between two poly contacts.

XMN7's VDD drain lies under XMP5's VDD source, and XMP7's VSS source over XMN5's VSS source. Each of those
columns runs straight to its rail on Metal1. Sources reach their rails on Metal1 in six columns. The cell has
no tie, and its NWell takes VDDC from the taps of the row.

### 6.1 Wiring

The nets are wired as follows:
- N1 runs on Metal2 from both rows (y = 0.53 and 2.24 um, joined at x = 2.865 um), then through a Via1 and
  Metal1 to one poly contact at (3.375, 1.89) on the gates of XMP3 and XMP6. XMN3's gate joins XMN6's in
  GatPoly at y = 0.87 to 1.00.
- NQ runs on Metal1 at y = 1.37 um from a poly contact on I3's gate (x = 2.865) through the NQ strip
  (x = 3.885) to a poly contact on the gate of XMN7 and XMP5 (x = 4.395). GatPoly carries it on to the gate
  of XMN5 and XMP7.
- X runs on Metal2 at y = 0.55 um inside the NMOS row, from x = 3.375 to 4.395.
- Y runs on Metal2 at y = 2.31 um, under the VDDC band, from x = 3.375 to 5.925.
- Q joins XMP5's drain (x = 4.395) and XMN5's drain (x = 5.925) on Metal2 at y = 1.80 um.
- GATE has a poly contact at (0.315, 1.47) on I0's gate, over I0's VSS column.
- GATEB runs on Metal2 at y = 1.60 um from I0's drains to the poly contacts of the transmission gates.

The top cell carries the labels below, so that benches can probe the nets under a layout fault.

| label | layer | place (um) |
|---|---|---|
| N1 | Metal2 | (2.355, 0.53) |
| NQ | Metal1 | (3.885, 1.89) |
| N2 | Metal1 | (2.355, 1.89) |
| GATEB | Metal1 | (0.825, 1.89) |
| X | Metal2 | (3.885, 0.55) |
| Y | Metal2 | (4.905, 2.31) |

## 7. Sizes and the study behind them

The cell is sized for 1.2 V at tt and ss. The frame keeps the sizes of the reference latch, and the three
latches differ only in I1.

The stacks take the widths of the frame (NMOS 0.50 um, PMOS 0.72 um). A stack halves the drive of each
device, and narrower stacks would slow NQ further.

The feedback devices are 0.30 um wide and set the hysteresis. The wider they are, the further N1 must move
before the lower device of the stack overcomes them. At 0.30 um the thresholds are 0.756 V rising and
0.484 V falling at tt (section 4.2), 63% and 40% of VDD, against the single threshold of 0.604 V of the
reference latch.

Each W = 0.30 um device keeps the Activ edge that faces the gap between the rows. XMN7 is at the top of the
NMOS row and XMP7 at the bottom of the PMOS row, so their contacts keep the template's drain window.

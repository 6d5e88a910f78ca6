# mrl_latvbst_1

The cell is the voltage-bootstrapped Schmitt-trigger (VB-ST) latch of "Voltage Bootstrapped Schmitt Trigger
based Radiation Hardened Latch design for Reliable Circuits" (GLSVLSI 2021), sections 3.1 and 3.2, built on the
mosretainlatch template. It is a positive-level D latch with 16 transistors in sixteen sites.

## 1. Function

The latch is transparent while GATE = 1 and holds while GATE = 0, as the following table shows.

| GATE | D | Q |
|---|---|---|
| 1 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | x | Q before GATE fell |

The frame is that of `mrl_latref_1`. While GATE = 1, TG1 passes D to N1 and the latch gives Q = D. While
GATE = 0, TG2 closes the loop N1 -> I1 -> NQ -> I3 -> N2 -> TG2 -> N1. I2 drives Q from NQ.

I1 is the paper's six-NMOS VB-ST stage. Its devices work as follows.

- M1 charges X from VDD. Its gate is on VDD.
- M2 pulls NQ up from VDD, with its gate on X.
- M3 is a MOS capacitor with its gate on X and its source and drain on NQ. As NQ rises, M3 lifts X above VDD,
  so that M2 takes NQ all the way to VDD. This is the bootstrap.
- M4 (NQ to Y) and M5 (Y to VSS) pull NQ down. Both gates are on N1.
- M6 (VDD to Y), gate NQ, holds Y at VDD - Vth6 while NQ is high, so that M4 is cut off harder.

The cell is the paper's circuit. No device is added, and every device is the paper's. The paper's text gives
no sizes and leaves M3's other plate open. Section 7 gives both choices with the study that made them.

## 2. Pins

The pins are listed in the following table.

| pin | direction | layer | place (um) |
|---|---|---|---|
| D | input | Metal1 | x = 1.705 to 1.865, y = 0.40 to 2.96 |
| GATE | input | Metal1 | x = 0.815 to 0.995, y = 0.96 to 1.505 |
| Q | output | Metal1 | x = 0.175 to 0.335, y = 0.40 to 2.96 |
| VDD | power | Metal1 | top rail, y = 3.14 to 3.58 |
| VSS | ground | Metal1 | bottom rail, y = -0.22 to 0.22 |
| VDDC | power | Metal2 | band, y = 2.62 to 2.84, full width |

The pins leave room for a router (block/README.md). Q is the column at the cell's left edge, GATE a poly contact
beside I0's gate, and D the left end of the main island. No Metal2 of the cell crosses D, GATE or Q below
y = 1.80 um, where NQ's Metal2 passes over them. On each pin's column a vertical Metal2 strip 0.20 um wide fits
up to y = 1.59 um, which Mn.b sets under NQ. GATE's Metal1 is 0.18 um wide to meet M1.d. Q's column holds the
Metal2 track x = 0.24 um.

The following table gives where a Via1 fits on each pin and where the router placed it in the demo block, in
all four instances (the run of the pin-access mend).

| pin | Via1 cut centre fits at (um) | router's Via1 in the demo block (um) |
|---|---|---|
| D | y = 0.545 to 1.445 | x = 1.785 |
| GATE | y = 1.105 to 1.36 | x = 0.905 |
| Q | y = 0.545 to 1.445 | x = 0.24 |

## 3. Devices

The devices of the schematic are listed in the following table.

| name | type | W (um) | L (um) | role |
|---|---|---|---|---|
| XMN0 | sg13_lv_nmos | 0.50 | 0.13 | I0 pull-down, GATEB = not GATE |
| XMP0 | sg13_lv_pmos | 0.72 | 0.13 | I0 pull-up |
| XMN1 | sg13_lv_nmos | 0.50 | 0.13 | TG1 NMOS, D to N1 |
| XMP1 | sg13_lv_pmos | 0.72 | 0.13 | TG1 PMOS, D to N1 |
| XMN2 | sg13_lv_nmos | 0.50 | 0.13 | TG2 NMOS, N2 to N1 |
| XMP2 | sg13_lv_pmos | 0.72 | 0.13 | TG2 PMOS, N2 to N1 |
| XM1A | sg13_lv_nmos | 0.15 | 0.13 | I1, diode from VDD to XC1 |
| XM1B | sg13_lv_nmos | 0.15 | 0.13 | I1, diode from XC1 to XC2 |
| XM1C | sg13_lv_nmos | 0.15 | 0.13 | I1, diode from XC2 to X |
| XMS | sg13_lv_nmos | 1.20 | 0.13 | I1, X to VSS, gate VSS |
| XMPC | sg13_lv_pmos | 0.72 | 0.13 | I1, VDD to PU, gate N1 |
| XMPQ | sg13_lv_pmos | 0.50 | 0.13 | I1, VDD to NQ, gate N1 |
| XM2 | sg13_lv_nmos | 0.15 | 0.50 | I1, PU to NQ, gate X |
| XM3 | sg13_lv_nmos | 0.30 | 0.50 | I1, MOS capacitor, gate X, source and drain NQ |
| XM4 | sg13_lv_nmos | 0.50 | 0.13 | I1, NQ to Y, gate N1 |
| XM5 | sg13_lv_nmos | 0.50 | 0.13 | I1, Y to VSS, gate N1 |
| XM6 | sg13_lv_nmos | 0.30 | 0.13 | I1, VDD to Y, gate NQ |
| XMN4 | sg13_lv_nmos | 0.50 | 0.13 | I3 pull-down, NQ to N2 (feedback) |
| XMP4 | sg13_lv_pmos | 0.72 | 0.13 | I3 pull-up |
| XMN5 | sg13_lv_nmos | 0.50 | 0.13 | I2 pull-down, NQ to Q (output) |
| XMP5 | sg13_lv_pmos | 0.72 | 0.13 | I2 pull-up |

Every NMOS body is on VSS and every PMOS body on VDDC, as the template's wells set them. Each device has one
finger.

I1 is drawn to keep every terminal pair within the kit's 1.6 V rating at VDD = 1.32 V. The paper's M1 charged X
to about one threshold below VDD, and M3's bootstrap then took X well past the rating. Here X rests where the
current of the three diodes meets the leakage of MS, which is always off, and M3 lifts X from that level. M2
alone cannot pull NQ up with X held that low, so MPQ, from VDD to NQ, carries NQ's rise while N1 is low. While
N1 is high, MPQ is off, and MPC cuts the path from VDD through M2, so M4 and M5 no longer fight M2 in that
state.

### 3.1 Source of each connection

The paper's Figures 4 and 5, which hold the circuit, are not in its text. The connections taken from the paper
are those of "mosretainlatch: architecture" (architecture in the table), section 2, read from the quoted text.
The following table gives the source of each.

| connection | source | text |
|---|---|---|
| the frame of the reference latch, I1 replaced | paper, 3.2 | "the proposed VB-ST based latch in which inverter I1 is replaced by the VB-ST circuit" |
| M2 in the pull-up, gate X | paper, 3.1, and architecture, 2 | "Transistor (M2) is used in the pull-up network" and "M2 pulls NQ up from VDD, gate X" |
| M3 a MOS capacitor on X | paper, 3.1 | "Transistor M3 acts as MOS capacitor to bootstrap the voltage" |
| M4 and M6 in feedback | paper, 3.1 | "The feedback arrangement of the transistor M4 with transistor M6" |
| M6 holds Y at VDD - Vth6 while NQ is high | paper, 3.2 | "The transistor M6 is in its ON state, which drives node y to VDD-Vth6" |
| M4 and M5 gated by N1 | architecture, 2 | "M4 (drain NQ, source Y) and M5 (drain Y, source VSS) are the pull-down stack, both gated by N1" |
| M3's other plate on NQ | this cell's study (section 7) | the text leaves it open ("the voltage collected from V_Y and passed to the output node") |
| M1 as three diodes, MS, MPC and MPQ, M2's drain on PU | this cell's schematic | the stage within the 1.6 V rating, which departs from the paper's NMOS-only stage |
| the rest of the frame, devices, L and bodies | architecture, 2 and 3 | as for `mrl_latref_1` |

## 4. Figures

Every figure below is simulated on the netlist of `signoff extract signoff/mosretainlatch.toml mrl_latvbst_1`
(Magic, wiring capacitance, no resistance) with the kit's models, ngspice 45 and one thread.

### 4.1 Static hold

The hold bench (`signoff sim signoff/mosretainlatch.toml hold --corner tt` and `--corner ss`, and the same
bench in `signoff run`) holds the latch with GATE = 0 and D at the rail opposite the stored value. VDDC is tied
to VDD, and each state is a DC operating point. The results are given in the following table.

| corner | vbst_ok | Q, stored 1 (V) | Q, stored 0 (V) | NQ low / high (V) | X, stored 1 / 0 (V) | vbst_static_na_1 (nA) | vbst_static_na_0 (nA) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 1 | 1.2000 | 1.1e-6 | 0.061 / 1.083 | 0.987 / 1.198 | 19,770 | 1.28 |
| ss, 1.08 V, 125 C | 1 | 1.0800 | 1.3e-6 | 0.056 / 1.041 | 0.959 / 1.062 | 11,357 | 1.43 |

Stored 1 is the state with NQ low. Its current is the fight of M4 and M5 against M2 (section 7). The row
static_vbst takes the worse state, which is 19,770 nA at tt and 11,357 nA at ss against its stretch limit of
1,000 nA. The first estimate of "mosretainlatch: architecture" was 43 uA at tt, for guessed sizes
("mosretainlatch: design review of the plan", "Also found while fixing").

With NQ high, NQ holds at 1.083 V at tt. This is 0.117 V under VDD and not two threshold drops under it,
because X sits at 1.198 V. M1 conducts below threshold and nothing else draws on X, and M2 then conducts below
threshold too. Q is within 1.1 uV of the rail.

The study's drawn point reads 19.77 uA at tt and 11.36 uA at ss in the transparent latch. That is a second
simulation of the same DC state, with N1 driven through TG1 instead of TG2.

### 4.2 Bootstrap

The bootstrap bench (`signoff sim signoff/mosretainlatch.toml bootstrap`, and `signoff run`) measures X's rise
as NQ rises. The results are given in the following table.

| corner | vbst_x_boost_mv | X before (mV) | X peak (V) | NQ at the end (V) | with M3 cut from X (mV) |
|---|---|---|---|---|---|
| tt | 828.0 | 986.9 | 1.815 | 1.200 | 351.8 |
| ss | 728.6 | 958.6 | 1.687 | 1.080 | 306.7 |

The row bootstrap_vbst requires at least 500 mV at tt and ss. The cut values are those of the fault
`m3_cut_from_x` (tests/faults/m3_cut_from_x.patch, placed in a copy by `signoff run`), which fails that row at
both corners.

### 4.3 Transient check

The transient check `tclsh study/run.tcl latch mrl_latvbst_1` (decks study/latch/tran.sp and vm.sp) is not a
signoff bench. It runs as for `mrl_latref_1`, with one thread, 5 fF on Q, inputs that ramp from 0 to 100% in
50 ps and a largest time step of 2 ps. Delays are taken from 50% to 50%, and the sequence of GATE and D is the
same. The results are given in the following table.

| figure | tt | ss |
|---|---|---|
| D to Q, Q rising (ps) | 187.4 | 315.8 |
| D to Q, Q falling (ps) | 1346.3 | 3234.5 |
| GATE to Q, Q rising (ps) | 237.0 | 369.4 |
| GATE to Q, Q falling (ps) | 1118.8 | 2427.7 |
| least Q while holding 1, D toggling (V) | 1.19976 | 1.07972 |
| greatest Q while holding 0, D toggling (mV) | 0.21 | 0.53 |
| Q 3 ns after D fell, transparent (V) | 0.0003 | 0.665 |

Q falls when NQ rises, through M2 alone. In this sequence D fell 4 ns after it rose. NQ's fall had coupled X
down through M3, and M1 had charged X back only to about VDD - Vth1, so M2 starts weak. From the DC state of
the study in section 7, with X at 0.987 V, Q falls in 651 ps at tt and 1054 ps at ss. A library user should
take the slower figures. D to Q falling is 7.2 times D to Q rising at tt and 10.2 times at ss.

The paper's Table 1 has the VB-ST latch as the fastest of its four (0.16 ns D to Q at 1 V in its 65 nm
process). On SG13G2 at 1.2 V, with the sizes of section 3, it is the slowest on Q's fall.

The ramp of vm.sp (D from 0 to VDD in 1 us and back) crosses at 0.693 V rising and 0.673 V falling at tt, and
at 0.652 V and 0.609 V at ss. X moves with NQ and settles on its own slow scale (M1 below threshold),
so these are not DC thresholds of the stage. They show no Schmitt hysteresis at this ramp.

## 5. Area

The cell is compared with the reference latch and the kit's latch in the following table.

| cell | sites | width x height (um) | area (um2) |
|---|---|---|---|
| mrl_latvbst_1 | 16 | 7.68 x 3.36 | 25.805 |
| mrl_latref_1 | 10 | 4.80 x 3.36 | 16.128 |
| sg13g2_dlhq_1 (kit LEF) | - | 8.16 x 3.78 | 30.845 |

The area of 25.805 um2 is the figure `mrl_latvbst_1.area_um2` of `signoff run signoff/mosretainlatch.toml`. It
is 83.7% of the kit cell and 160% of the reference latch. The width is 7.68 um against the kit cell's 8.16 um.

The stretch row `area_vbst` takes the drawn bounding box, with the NWell 0.31 um past the top edge. That is
7.68 x 3.89 = 29.875 um2, under the row's 30.84 um2.

The paper's VB-ST latch is 1.35 times its reference latch in area (its section 4.6). Here it is 1.60 times.

## 6. Layout

The layout is built by Magic from the cell's layout script on the template, 19 sites wide (9.12 x 3.36 um).
The pins stand left of every Metal2 run but NQ's, so that a router reaches them.

I1 lies right of I3. M5 to M2 continue the main NMOS island, and MPC and MPQ stand in the PMOS row right of PU's
column. The diodes, M6 and X's column stand in an upper NMOS row between the NMOS row and the well edge, and MS
lies on its side under that row. The Activ islands are listed from left to right in the following table.

| island | devices | x (um) | y (um) |
|---|---|---|---|
| 1, NMOS | I2 and I0 | 0.105 to 1.425 | 0.30 to 0.80 |
| 1, PMOS | I2 and I0 | 0.105 to 1.425 | 2.34 to 3.06 |
| 2, NMOS | TG1, TG2, I3, M5, M4, M3 and M2 | 1.635 to 6.305 | 0.30 to 0.80 |
| 2, PMOS | TG1, TG2 and I3 | 1.635 to 3.465 | 2.34 to 3.06 |
| 3, PMOS | MPC and MPQ | 6.005 to 7.355 | 2.34 to 3.06 |
| 4, NMOS | M1C, M1B, M1A, M6 and MS | 6.405 to 8.925 | 0.16 to 1.37 |

The contact columns of each island are shown below, left to right. A gate's net stands between bars, and the
devices of I3 and I1 are named below their gates.

```
           NMOS row                                               PMOS row
I2, I0     Q |NQ| VSS |GATE| GATEB                                Q |NQ| VDD |GATE| GATEB
TG1, TG2   D |GATE| N1 |GATEB| N2                                 D |GATEB| N1 |GATE| N2
I3, I1     N2 |NQ| VSS |N1| Y |N1| NQ |X| NQ |X| PU                N2 |NQ| VDD
              MN4       M5     M4    M3    M2
MPC, MPQ                                                          PU |N1| VDD |N1| NQ
                                                                     MPC      MPQ
upper row  X |XC2| XC2 |XC1| XC1 |VDD| VDD |NQ| Y
             M1C         M1B         M1A       M6
MS         X above, gate VSS across, VSS below
```

I2 and I0 share their source column, and I3 and M5 share their VSS column. TG1 and TG2 are drawn as in the main
island of `mrl_latref_1`. M3's and M2's gates are 0.50 um long. M3's channel (W = 0.30 um) takes the top of the
Activ at y = 0.50 to 0.80 um, and each NQ column beside it holds one cut within that height, so that M3 keeps
the pitch of Cnt.f. M2's channel (W = 0.15 um) is a neck at y = 0.65 to 0.80 um, and the wide Activ is stepped
back from its gate by Gat.d. PU is one column through both rows at x = 6.155 um, with M2's drain below and
MPC's drain above, at the left end of the PMOS island. MPC and MPQ share the VDD contact at x = 6.665 um.
MPQ's channel (W = 0.50 um) is a neck at the top of the PMOS Activ, y = 2.56 to 3.06 um.

The upper row's Activ runs from y = 1.07 to 1.37 um. Its top keeps NW.d (0.31 um) to the NWell at y = 1.68 um,
and its gates keep pSD.j (0.30 um) to the pSD band. The diodes' channels (W = 0.15 um) are necks at y = 1.22 to
1.37 um, stepped as M2's. Each diode's gate rises to a poly contact at y = 1.59 um over the column to its right,
shifted 0.14 um towards the gate, so that the pad keeps Gat.b to the next gate and the column's Metal1 rises
straight into it. M6 (W = 0.30 um) takes the full height of the row, and its gate rises in the same way to NQ's
poly contact over its Y column at y = 1.69 um.

MS lies on its side, with its Activ at x = 6.555 to 7.755 um and y = 0.16 to 0.86 um. Its source contacts run
along the bottom into the VSS rail, and its gate crosses at y = 0.50 to 0.63 um to a poly contact on VSS at
x = 7.975 um. The drain takes no contact. It extends Act.c (0.23 um) past the gate and joins X's Activ through a
neck at x = 6.555 to 6.705 um. The left end of MS's gate keeps Gat.d to PU's Activ, which places X's column at
x = 6.555 um, and the upper row then sets the cell's width.

### 6.1 Wiring

The Metal2 runs are listed below. None of them crosses a pin below y = 1.80 um.

- NQ is the one net that leaves I1 for the left. It runs at y = 1.90 um from x = 0.48 to 2.40 um, over the
  pins, and at 1.69 um from there to 8.78 um. A stub at x = 7.205 um rises from it to 2.12 um.
- N1 runs at 1.07 um (lower arm) and 2.31 um (upper arm, below the VDDC band).
- X runs at 1.22 um from x = 5.685 to 6.555 um.
- Y runs at 0.57 um from x = 3.825 to 8.775 um and rises there to 1.20 um.

The nets are wired as follows.

- N1 has a Via1 on each of the transmission gates' N1 contacts (y = 0.53 and 2.31 um). The lower arm ends on a
  poly contact on the M4-M5 bridge at (3.825, 1.07), and Metal1 rises from that contact to the upper arm. The
  upper arm runs on to a poly contact at (5.79, 2.12) left of PU's column. From there a GatPoly bridge at
  y = 2.14 to 2.27 um passes under PU's Activ to the gates of MPC and MPQ. M4's and M5's gates join in GatPoly
  at y = 0.87 to 1.00 um.
- NQ joins M3's two NQ columns on Metal1 at y = 1.35 um over M3's gate. The left column rises to a Via1 at
  (4.335, 1.69). Metal2 carries NQ to poly contacts on I3's gate (3.315, 1.69), I2's gate (0.625, 1.90) and M6's
  gate (8.635, 1.69), and to MPQ's drain through a Via1 at (7.205, 2.12).
- PU is the Metal1 column at x = 6.155 um, from M2's drain to MPC's drain.
- X leaves M2's gate, which runs up to a poly contact at (5.685, 1.22), on Metal2 to the upper row's X column.
  MS's drain joins X in Activ. One GatPoly bridge joins M2's gate to M3's at y = 0.87 to 1.00 um. The fault
  patches change the statement of the layout script that draws this bridge.
- Y runs on Metal2 from the column between M5 and M4, under every other run, to M6's source at the right end of
  the upper row.
- XC1 and XC2 each reach a diode's gate on Metal1 within their own column.
- The upper row's VDD column holds the drains of M1A and M6 and M1A's gate contact, and it rises on Metal1 to the
  rail. The VDD contact of MPC and MPQ is strapped up to the rail.
- MS's source contacts and its gate contact reach the VSS rail on Metal1.
- GATE is I0's gate. A GatPoly run at y = 1.10 um under GATEB's and D's columns takes it to TG1's NMOS gate, and
  a jog takes it to TG2's PMOS gate. The pin's poly contact sits on I0's gate at (0.905, 1.10).
- GATEB leaves I0 by a poly contact beside I0's drain column at (1.445, 1.89). GatPoly at y = 1.89 um under D's
  column takes it to TG1's PMOS gate, and TG2's NMOS gate joins it through a Metal1 step over the GATE jog.
  GATEB has no Metal2.

The extracted wiring capacitance of NQ, X and PU is split as in the following table. It is read from the netlist
of `signoff extract signoff/mosretainlatch.toml mrl_latvbst_1` (Magic, wiring capacitance, no resistance).

| net | total (fF) | VSS | N1 | VDDC | VDD | Y | NQ | X | PU | other nets |
|---|---|---|---|---|---|---|---|---|---|---|
| NQ | 3.51 | 0.57 | 0.87 | 0.59 | 0.37 | 0.27 | - | 0.31 | 0.06 | 0.48 |
| X | 1.03 | 0.31 | 0.03 | 0.02 | 0.01 | 0.14 | 0.31 | - | 0.15 | 0.04 |
| PU | 0.62 | 0.08 | 0.12 | 0.05 | 0.11 | 0.02 | 0.06 | 0.15 | - | 0.01 |

### 6.2 Labels

The top cell carries the labels in the following table, so that benches can probe the nets and lvs can tell a
layout fault apart.

| label | layer | place (um) |
|---|---|---|
| N1 | Metal2 | (3.06, 1.07) |
| NQ | Metal1 | (4.335, 1.00) |
| N2 | Metal1 | (2.805, 1.47) |
| GATEB | Metal1 | (1.275, 1.47) |
| X | Metal1 | (6.555, 1.05) |
| Y | Metal1 | (3.825, 0.42) |
| PU | Metal1 | (6.155, 1.50) |
| XC1 | Metal1 | (7.695, 1.14) |
| XC2 | Metal1 | (7.125, 1.14) |

## 7. Sizes and the study behind them

The cell is sized for 1.2 V at tt and ss. The frame keeps the reference latch's sizes, so the three latches
differ only in I1.

### 7.1 The study

The study `tclsh study/run.tcl vbst mrl_latvbst_1` (deck study/vbst/m2.sp) is not a signoff bench. It runs three
variants of the extracted netlist side by side, which study/vbst/prepare.tcl writes:

- `nq`, the cell as drawn, with M3's source and drain on NQ.
- `y`, with M3's source and drain on Y, the other reading of the text.
- `cut`, with M3's gate on NQ, so that M3 is cut from X.

M2's W and L are set on each variant's device line. The extracted wiring and M2's drawn diffusion areas stay as
drawn. Each point is one transient. The latch is transparent (GATE = 1) and starts from the DC operating point
with D = 1 (N1 high, NQ low). D falls at 1 ns in 50 ps, Q is loaded with 5 fF, and the largest time step is
2 ps. The figures are defined in the following table.

| figure | definition |
|---|---|
| I | the VDD current in that DC state, NQ low, where M4 and M5 fight M2 |
| boost | X's peak after D falls less X at 1 ns, as in the bootstrap bench |
| tNQ | D falling to NQ rising, 50% to 50% |
| tQ | D falling to Q falling, 50% to 50% |

The results at tt (1.2 V, 25 C) are given in the following table. The drawn point is in bold.

| M2 W/L (um) | I, nq (uA) | boost, nq (mV) | tNQ, nq (ps) | tQ, nq (ps) | boost, y (mV) | tNQ, y (ps) | boost, cut (mV) |
|---|---|---|---|---|---|---|---|
| 0.15/0.13 | 34.58 | 770 | 271 | 521 | 212 | 3685 | 93 |
| 0.15/0.25 | 28.48 | 794 | 290 | 510 | 382 | 1230 | 162 |
| **0.15/0.50** | **19.77** | **828** | **410** | **651** | 519 | 1009 | 308 |
| 0.15/1.00 | 11.90 | 863 | 680 | 977 | 638 | 1203 | 551 |
| 0.15/2.00 | 6.54 | 896 | 1230 | 1616 | 724 | 1702 | 723 |
| 0.30/1.00 | 20.92 | 858 | 369 | 586 | 707 | 558 | 680 |

The results at ss (1.08 V, 125 C) are given in the following table.

| M2 W/L (um) | I, nq (uA) | boost, nq (mV) | tNQ, nq (ps) | tQ, nq (ps) | boost, y (mV) | tNQ, y (ps) | boost, cut (mV) |
|---|---|---|---|---|---|---|---|
| 0.15/0.13 | 21.17 | 667 | 393 | 819 | 161 | 4078 | 74 |
| 0.15/0.25 | 16.89 | 696 | 434 | 804 | 313 | 1480 | 144 |
| **0.15/0.50** | **11.36** | **729** | **641** | **1054** | 422 | 1360 | 270 |
| 0.15/1.00 | 6.68 | 760 | 1093 | 1611 | 510 | 1755 | 463 |
| 0.15/2.00 | 3.62 | 783 | 2005 | 2687 | 572 | 2608 | 610 |
| 0.30/1.00 | 11.94 | 753 | 578 | 947 | 607 | 797 | 584 |

The static current of the `y` variant lies within 3% of that of `nq`, and that of `cut` is up to 36% higher (at
L 0.13 um, tt). These currents are left out of the tables, and the deck prints them.

### 7.2 M3's other plate on NQ

M3's other plate is on NQ. On NQ, X rises 828 mV at tt and 729 mV at ss. On Y, it rises 519 and 422 mV, under
the 500 mV of the row bootstrap_vbst at ss. The reason, deduced from the circuit, is that Y rises
only as M6 lifts it. M6's gate is NQ, so the plate on Y moves late.

With the plate on Y, NQ also rises 2.5 times slower at tt (1009 against 410 ps), because M3 then loads NQ
without lifting X in time.

### 7.3 M2 at W 0.15 um and L 0.50 um

M2 is sized against the static current and NQ's rise. In the state with NQ low, M1 keeps X near VDD (0.987 V at
tt, hold bench), so M2 conducts and M4 and M5 fight it. The static current falls with M2's L, from 34.58 uA at
L 0.13 um to 6.54 uA at L 2.00 um at tt. NQ's rise slows in step, with tNQ going from 271 to 1230 ps.

No size reaches the specification's stretch row static_vbst (1,000 nA). That needs M2 about 20 times weaker
than at L 0.50 um, and by the trend of the table NQ's rise would then take several ns (not simulated). The row
is printed and gates nothing. It stands on signoff/pending with the figure. The retention latch cuts this path
with a PMOS instead (the second review of the plan, case 3).

L 0.50 um draws 43% less than L 0.13 um. Q's fall (tQ) is then 651 ps at tt and 1054 ps at ss.

W 0.15 um is the least. At the same W/L, 0.30/1.00 draws the same current with four times M2's gate area, and
M2's gate to NQ then acts as a bootstrap capacitor of its own. With M3 cut from X, X still rises 680 mV at tt and
584 mV at ss with M2 at 0.30/1.00, but only 308 and 270 mV at 0.15/0.50. The narrow M2 is therefore smaller, and
it leaves M3 as the device that the row bootstrap_vbst measures ("mosretainlatch: design review of the plan",
R-2).

### 7.4 M3 at W 0.50 um and L 0.50 um

M3 is the one bootstrap capacitor. Its 0.25 um2 of gate is 3.3 times M2's.

A first-order estimate of the boost takes NQ's step times the share of X's capacitance that couples to NQ. The
capacitances on X are listed in the following table.

| part | derivation | C (fF) |
|---|---|---|
| M3 in inversion | 0.25 um2 x 15.4 fF/um2 (the kit's `toxo` of 2.24 nm) | 3.9 |
| M2's gate to its source side | about 2/3 of 0.075 um2 x 15.4 fF/um2 | 0.8 |
| X's wiring | extracted, 0.11 fF of it to NQ | 0.91 |
| M1's source junction and overlaps | | about 0.2 |

X's capacitance other than M3 and M2 is thus 1.1 fF in all. NQ steps from 0.06 V to 1.20 V at tt. With M3, M2
and the wiring to NQ over all of X's capacitance, the boost is 1.14 V x 4.8 / 5.8 = 0.94 V, against the bench's
0.828 V. With M3 cut from X, NQ reaches only 1.03 V (bench on the fault's copy), and the estimate is
0.97 V x 0.9 / 1.9 = 0.46 V, against 0.352 V.

### 7.5 X above VDD

X rises above VDD, to 1.815 V at tt and 1.687 V at ss in the bootstrap bench. While it does, NQ and VDD sit at
about 1.2 V, so M2's and M3's gates see about 0.6 V to their channels. signoff does not check voltages across
devices, and the project has not held X's peak against the kit's reliability limits.

## 8. Views

The cell has the following views besides its layout and schematic.

- The Verilog model `cells/mrl_latvbst_1/mrl_latvbst_1.v` gives the function in the project's UDP `mrl_latch`
  (`cells/mrl_udp.v`), with no delays and no power pins. The characteriser's Liberty will give the delays
  ("mosretainlatch: design review of the plan", R-13). The model includes `../mrl_udp.v`, so a simulator needs
  the cell's folder on its include path (`-I cells/mrl_latvbst_1`, as signoff's logic check gives it).
- The Liberty description `char/cells/mrl_latvbst_1.tcl` is written at tt and ss by `char/liberty.tcl`. It has
  no tables yet.

The logic check of `signoff run` simulates the extracted cell against both views at tt and ss, and 18 steps
agree at each corner. The check holds each input vector for 6 ns (`step_ns` in signoff/mosretainlatch.toml),
because Q's fall through M2 needs more than the 1.8 ns that the check takes from this Liberty. In trials at ss
on the cell's earlier layout, 3 ns failed and 4 ns passed. The present layout passes at 6 ns.

## 9. Faults

Each fault is a patch under tests/faults/ whose first lines say that it is a deliberate test bug. `signoff run`
places each in a copy, remakes this cell's GDS ("mosretainlatch: design review of the plan", R-16) and must see
the named check fail. The faults are listed in the following table.

| fault | what the patch does | fails |
|---|---|---|
| `m3_cut_from_x` | M3's gate on NQ, in the schematic and the layout | spec:bootstrap_vbst (351.8 mV at tt, 306.7 mV at ss) |
| `m3_cut_from_x_layout` | no GatPoly bridge from M2's gate to M3's, the schematic unchanged | lvs |
| `d_gate_swapped_labels` | the D and GATE pin labels swapped in the layout script | lvs |
| `d_gate_swapped` | the nets D and GATE swapped in the schematic, the labels in the layout | logic (7 of 18 steps differ at tt) |

# mrl_latvbst_1

The cell is the voltage-bootstrapped Schmitt-trigger (VB-ST) latch of "Voltage Bootstrapped Schmitt Trigger
based Radiation Hardened Latch design for Reliable Circuits" (GLSVLSI 2021), sections 3.1 and 3.2, built on the
mosretainlatch template. It is a positive-level D latch with 21 transistors in 19 sites. Its VB-ST stage is
redrawn so that no device sees more than the kit's rating of 1.6 V at the library's highest supply, 1.32 V.

## 1. Function

The latch is transparent while GATE = 1 and holds while GATE = 0, as the following table shows.

| GATE | D | Q |
|---|---|---|
| 1 | 0 | 0 |
| 1 | 1 | 1 |
| 0 | x | Q before GATE fell |

The frame is that of `mrl_latref_1`. While GATE = 1, TG1 passes D to N1 and the latch gives Q = D. While
GATE = 0, TG2 closes the loop N1 -> I1 -> NQ -> I3 -> N2 -> TG2 -> N1. I2 drives Q from NQ.

I1 is the VB-ST stage. Its devices work as follows.

- M1A, M1B and M1C are diode-connected NMOS in series from VDD to X. X rests where their current meets the
  leakage of MS, at about 0.58 V at tt and 0.44 V at ss.
- MS, an NMOS from X to VSS with its gate on VSS, is always off and bleeds X.
- M3 is a MOS capacitor with its gate on X and its source and drain on NQ. As NQ rises, M3 lifts X. This is
  the bootstrap.
- M2, gate X, pulls NQ up from PU.
- MPC, from VDD to PU with its gate on N1, feeds M2 only while N1 is low. While NQ is held low, M2 draws no
  current.
- MPQ, from VDD to NQ with its gate on N1, carries NQ's rise.
- M4 (NQ to Y) and M5 (Y to VSS) pull NQ down. Both gates are on N1.
- M6 (VDD to Y), gate NQ, holds Y at VDD - Vth6 while NQ is high, so that M4 is cut off harder.

The paper's stage has one NMOS that charges X to about one threshold below VDD, M2 on VDD and no PMOS. On this
cell's wiring it takes X to 2.14 V at 1.32 V (section 7), well past the kit's rating of 1.6 V for every
terminal pair of sg13_lv_nmos and sg13_lv_pmos. The stage therefore departs from the paper. X starts three
diode drops below VDD, and MPQ takes over NQ's rise, which M2 cannot carry with X held that low. X still rises
with NQ, but the bootstrap no longer sets the latch's speed.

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

The following table gives where a Via1 fits on each pin under a vertical Metal2 strip, and where the router
placed it in the four instances of the demo block that the signoff run at commit 9b98e43 read.

| pin | Via1 cut centre fits at (um) | router's Via1 in the demo block (um) |
|---|---|---|
| D | y = 0.545 to 1.445 | x = 1.785, y = 0.63 or 1.05 |
| GATE | y = 1.105 to 1.36 | x = 0.905, y = 1.235 or 1.26 |
| Q | y = 0.545 to 1.445 | x = 0.24, y = 0.63 or 1.47 |

The router's Via1 on Q at y = 1.47 um lies above the range, because its Metal2 leaves the cell to the left
along y = 1.47 um and never runs under NQ.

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

Every figure below is simulated on the netlist that Magic extracts from the cell's layout, with wiring
capacitance and no resistance, the kit's models, ngspice 45 and one thread. The signoff figures come from
`signoff run signoff/mosretainlatch.toml --only spec,faults` at commit 9b98e43 (the signoff run in what
follows). The study figures come from the study runs named with them, on the netlist of
`signoff extract signoff/mosretainlatch.toml mrl_latvbst_1` from the same layout.

### 4.1 Static hold

The hold bench holds the latch with GATE = 0 and D at the rail opposite the stored value. VDDC is tied to VDD,
and each state is a DC operating point. The results of the signoff run are given in the following table.
Stored 1 is the state with NQ low.

| corner | vbst_ok | Q, stored 1 (V) | Q, stored 0 (uV) | X, stored 1 / 0 (V) | vbst_static_na_1 (nA) | vbst_static_na_0 (nA) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 1 | 1.2000 | 0.06 | 0.578 / 0.592 | 0.212 | 0.160 |
| ss, 1.08 V, 125 C | 1 | 1.0800 | 0.65 | 0.442 / 0.443 | 1.202 | 1.048 |

The row static_vbst takes the worse state and passes with 1.202 nA at ss against 1,000 nA. With NQ low, MPC
is off and M2 has no path from VDD, so M4 and M5 no longer fight it as they did in the cell as first drawn
(section 7.3).

### 4.2 Bootstrap

The bootstrap bench starts from the DC state with D = 1 and GATE = 1, lets D fall at 1 ns in 50 ps with 5 fF
on Q, and reads X's rise from the moment NQ crosses 10% of VDD to X's peak after it. The results of the
signoff run are given in the following table.

| corner | vbst_x_boost_mv | X at D's edge (mV) | X as NQ crosses 10% (mV) | X's peak (mV) | NQ at the end (% of VDD) |
|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 497.5 | 577.1 | 709.1 | 1206.6 | 100.0 |
| ss, 1.08 V, 125 C | 357.7 | 442.4 | 552.9 | 910.6 | 100.0 |

The row bootstrap_vbst asks for 500 mV and is missed at both corners, for the reason section 7.2 gives. The row
swing_vbst (at least 95% of VDD) passes. The project's row bootstrap_floor asks for at least 300 mV and passes
with 357.7 mV at ss. With M3 cut from X (fault `m3_cut_from_x`, section 9), X still rises 323.9 mV at tt and
248.1 mV at ss through M2's gate, and the floor fails at ss.

### 4.3 Device stress

The stress bench runs the latch through ten sequences at 1.32 V and reads the largest voltage between any two
terminals of any device (benches/README.md, section 3.5). The results of the signoff run for this cell are
given in the following table, with the worst device from stress_worst.txt of the same run.

| point | vbst_max_v (V) | share of 1.6 V (%) | worst device | pair | sequence | time (ns) |
|---|---|---|---|---|---|---|
| tt, 1.32 V, 25 C | 1.496 | 93.5 | M6 | VDS | d_pulse | 6.075 |
| tt, 1.32 V, 125 C | 1.455 | 91.0 | M6 | VDS | gate_rise_1 | 1.075 |
| ss, 1.32 V, 25 C | 1.528 | 95.5 | M6 | VDS | d_pulse | 6.085 |
| ss, 1.32 V, 125 C | 1.494 | 93.4 | M6 | VDS | d_pulse | 6.085 |

The row stress_vbst (at most 1.6 V) passes with 1.528 V at ss and 25 C. M6 (X14 in the extracted netlist) is
the worst device at every point, each time just after N1 falls. The channels of M4 and M5 then leave their
charge on Y, which dips below VSS while M6's drain is at VDD. X itself peaks at 1.389 V at 1.32 V (tt, 25 C),
and at 1.445 V at the kit's fast corner at -40 C (section 7.1).

### 4.4 Critical charge of NQ

The stage study strikes NQ, held high in the closed latch, with a double-exponential current to VSS (5 ps rise
and 50 ps fall constants) and finds the least charge that flips Q. At tt, 1.2 V and 25 C it is 18.75 fC
(`tclsh study/run.tcl stage mrl_latvbst_1 mrl_rlatvbst_1`, commit 6b3fe35). The paper's stage flips at
5.02 fC on the same wiring. While NQ is high, N1 is low and MPQ holds NQ to VDD against the strike. The rows
qcrit_st_over_ref and qcrit_vbst_over_ref wait for the critical-charge bench, which is not built yet.

### 4.5 Transient check

The transient check `tclsh study/run.tcl latch mrl_latvbst_1` (decks study/latch/tran.sp and vm.sp, commit
2076729) is not a signoff bench. It runs as for `mrl_latref_1`, with 5 fF on Q, inputs that ramp from 0 to
100% in 50 ps and a largest time step of 2 ps. Delays are taken from 50% to 50%. The results are given in the
following table.

| figure | tt | ss |
|---|---|---|
| D to Q, Q rising (ps) | 228.7 | 372.2 |
| D to Q, Q falling (ps) | 182.2 | 292.7 |
| GATE to Q, Q rising (ps) | 255.8 | 413.2 |
| GATE to Q, Q falling (ps) | 194.2 | 310.4 |
| least Q while holding 1, D toggling (V) | 1.19977 | 1.07972 |
| greatest Q while holding 0, D toggling (mV) | 0.18 | 0.22 |

Q falls as NQ rises, which MPQ carries, so Q's fall is faster than its rise. On the cell as first drawn, whose
NQ rose through M2 alone, D to Q falling took 1346.3 ps at tt and 3234.5 ps at ss (previous datasheet). The
paper's Table 1 gives 0.16 ns from D to Q for its VB-ST latch at 1 V in its 65 nm process.

The ramp of vm.sp (D from 0 to VDD in 1 us and back, GATE = 1) reads D where NQ crosses N1. That happens at
0.760 V rising and 0.624 V falling at tt, and at 0.688 V and 0.561 V at ss, so the stage shows 136 mV and
127 mV of hysteresis at this ramp. The cell as first drawn showed 20 mV at tt (previous datasheet). Q crosses
half of VDD within 1 mV of the same values of D.

## 5. Area

The cell is compared with the reference latch and the kit's latch in the following table.

| cell | sites | outline (um) | lvs area (um2) | drawn box (um) | drawn box (um2) |
|---|---|---|---|---|---|
| mrl_latvbst_1 | 19 | 9.12 x 3.36 | 30.643 | 9.12 x 3.89 | 35.48 |
| mrl_latref_1 | 10 | 4.80 x 3.36 | 16.128 | 4.80 x 3.89 | 18.67 |
| sg13g2_dlhq_1 (kit LEF) | - | 8.16 x 3.78 | 30.84 | - | - |

The lvs area is the figure `mrl_latvbst_1.area_um2` of the signoff run. It is 99.4% of the kit cell and 190% of
the reference latch. The stretch row area_vbst takes the drawn bounding box, which includes the VSS rail below
the outline and the NWell above it, and it is missed with 35.48 um2 against 30.84 um2 (plan:spec:area_vbst in
signoff/pending). The stage within the rating takes 19 sites against the 16 of the cell as first drawn.

The paper's VB-ST latch is 1.35 times its reference latch in area (its section 4.6). Here it is 1.90 times.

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

The frame keeps the reference latch's sizes, so the three latches differ only in I1. The stage study compares
the library's stage with the designs it replaced, and the vbst study weighs M3's plate and M2's size on the
drawn cell. Neither is a signoff bench. The sizes of M3, the diodes, MS and MPQ are those of the library's
stage, and neither study sweeps them.

### 7.1 The stage study

The stage study `tclsh study/run.tcl stage mrl_latvbst_1 mrl_rlatvbst_1` (study/stage, commit 6b3fe35) writes
five variants of each VB-ST cell from its extracted netlist. Only device lines change, so every variant keeps
the layout's wiring capacitance, including that of nets whose devices it drops. The variants of this cell are
the following.

- library is the cell as drawn.
- paper is the paper's stage, with one diode-connected LV NMOS of 0.50/0.13 um from VDD to X, M2 on VDD, M3 of
  0.50/0.50 um and no MS, MPC or MPQ. It is this cell as first drawn.
- mpc is paper with MPC feeding M2 through PU, the stage with which `mrl_rlatvbst_1` was first drawn.
- hv_m1 is mpc with M1 an sg13_hv_nmos of 0.30/1.00 um, whose higher threshold starts X lower.
- restorer starts X low with an HV M1 of 0.40/1.05 um and MS of 0.60 um, has M3 of 0.25/0.45 um, M2 of
  0.35/0.13 um and MPC but no MPQ, and completes NQ's swing with a PMOS of 0.30/0.30 um from VDD to NQ, gated by
  N2. The new PMOS has no wiring of its own.

At each point the latch is transparent and starts from the DC state with D = 1. D falls at 1 ns in 50 ps, with
5 fF on Q. The static current is that of VDD and VDDC together in each stored state. The variants are judged
on three rows. The rating holds if X's peak is at most 1.6 V at 1.32 V at tt and ss, 25 C and 125 C, as in the
row stress_vbst. The bootstrap holds if X rises at least 500 mV at tt 1.2 V 25 C and at ss 1.08 V 125 C, with
under 1,000 nA in either stored state there. The write holds if NQ reaches 95% of VDD within 10 ns of D's
edge at every point. The kit's fast corner (ff, 1.32 V, -40 C) is shown beside the others and does not enter
the rating.

The window table below gives X's peak and X's rise from NQ at 10% of VDD (the bootstrap bench's reading), in
mV, for each variant of this cell at each point.

| variant | tt 1.20 V 25 C | tt 1.20 V 125 C | tt 1.32 V 25 C | tt 1.32 V 125 C | ss 1.08 V 125 C | ss 1.32 V 25 C | ss 1.32 V 125 C | ss 1.08 V 25 C | ss 1.08 V -40 C | ff 1.32 V -40 C | rating | bootstrap | write |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| library | 1208 / 498 | 1189 / 510 | 1389 / 589 | 1375 / 601 | 911 / 358 | 1223 / 484 | 1262 / 521 | 907 / 334 | 752 / 283 | 1445 / 642 | yes | no | yes |
| paper | 1873 / 861 | 1949 / 857 | 2062 / 951 | 2136 / 946 | 1744 / 765 | 2034 / 946 | 2118 / 942 | 1650 / 763 | 1492 / 667 | 2026 / 957 | no | no | no |
| mpc | 1990 / 854 | 2078 / 849 | 2191 / 942 | 2276 / 936 | 1851 / 759 | 2150 / 938 | 2246 / 933 | 1747 / 760 | 1673 / 758 | 2165 / 948 | no | yes | yes |
| hv_m1 | 1720 / 876 | 1837 / 878 | 1916 / 971 | 2026 / 969 | 1646 / 780 | 1896 / 960 | 2023 / 965 | 1291 / 554 | 930 / 279 | 1872 / 979 | no | yes | no |
| restorer | 1430 / 579 | 1470 / 608 | 1628 / 672 | 1667 / 696 | 1282 / 494 | 1592 / 627 | 1674 / 672 | 981 / 217 | 788 / 96 | 1607 / 688 | no | no | no |

The figures behind the bootstrap and write rows, with Q's delay and NQ's critical charge, are given in the
following table. The static current is that of the worse stored state, and the critical charge is taken at tt,
1.2 V and 25 C.

| variant | static, tt 1.2 V 25 C (nA) | static, ss 1.08 V 125 C (nA) | NQ after 10 ns, ss 1.08 V 25 C (%) | NQ after 10 ns, ss 1.08 V -40 C (%) | D to Q falling, tt 1.2 V 25 C (ps) | D to Q falling, ss 1.08 V 125 C (ps) | critical charge of NQ (fC) |
|---|---|---|---|---|---|---|---|
| library | 0.161 | 1.33 | 100.0 | 100.0 | 183 | 295 | 18.75 |
| paper | 19,770 | 11,362 | 100.0 | 89.3 | 673 | 1088 | 5.02 |
| mpc | 1.29 | 1.68 | 100.0 | 100.0 | 535 | 876 | 5.05 |
| hv_m1 | 37.8 | 5.69 | 75.2 | 43.9 | 1253 | 1642 | 3.60 |
| restorer | 0.152 | 1.26 | 46.0 | 26.6 | 2126 | 3912 | 10.97 |

The run writes the window table and every figure by variant and point to build/study/stage/window.md
(study/stage/report.tcl).

### 7.2 Conclusion

No variant meets the 1.6 V rating and the 500 mV of bootstrap_vbst together with a static current under 1 uA.
Each lever costs at least one of the rows.

- The paper's stage rises 861 mV at tt and 765 mV at ss, but X peaks at up to 2.14 V at 1.32 V. With NQ low,
  M4 and M5 fight M2 for 19,770 nA at tt, and at ss 1.08 V -40 C NQ reaches only 89% of VDD within 10 ns.
- MPC removes that current, and the mpc variant meets the bootstrap row and writes at every point, but X then
  peaks at up to 2.28 V.
- An HV M1 starts X 0.29 V lower and still lets it peak at 2.03 V. NQ rises through M2 alone and reaches only
  75% of VDD at ss 1.08 V 25 C within 10 ns, and 44% at -40 C.
- The restorer keeps X's peak to 1.67 V, still above the rating, and rises 494 mV at ss. NQ's swing then
  depends on the bootstrap and on the restorer, which N2 turns on only after NQ has crossed I3's threshold. At
  ss 1.08 V the write does not complete within 10 ns, with NQ at 46% of VDD at 25 C and 27% at -40 C.

The rating comes first. The library's stage keeps X at or under 1.389 V at 1.32 V (1.445 V at the kit's fast
corner), carries NQ's rise on MPQ and writes at every point, with Q falling 183 ps after D at tt and 300 ps
at ss 1.08 V -40 C. The cost is the bootstrap. X still rises 497.5 mV at tt and 357.7 mV at ss in the
bootstrap bench, and the project's row bootstrap_floor holds that rise to at least 300 mV, so that a cell whose
M3 is cut from X fails (section 9). The paper's unmodified stage stays in the study as the variant paper.

### 7.3 The cell as first drawn

The cells as first drawn carried the paper's stage in this cell and the mpc stage in `mrl_rlatvbst_1`. Their
figures are compared with the present cell in the following table. The figures of this cell as first drawn are
those of its previous datasheet (hold bench and latch study, main at commit 473648d), and those of
`mrl_rlatvbst_1` come from a run with the readings of section 7.1 on its netlist extracted at commit 7ab2aa8.
The variants paper and mpc repeat both stages on the present wiring.

| figure | as first drawn | variant on the present wiring | present cell |
|---|---|---|---|
| X's highest peak at 1.32 V, tt and ss (V) | 2.204 (`mrl_rlatvbst_1`, tt, 125 C) | 2.136 (paper), 2.185 (mpc of `mrl_rlatvbst_1`) | 1.389 |
| current with NQ low, tt, 1.2 V (nA) | 19,770 (hold bench) | 19,770 (paper) | 0.212 (hold bench) |
| critical charge of NQ, tt, 1.2 V (fC) | 4.16 (`mrl_rlatvbst_1`) | 5.02 (paper), 4.31 (mpc of `mrl_rlatvbst_1`) | 18.75 |
| D to Q, Q falling, tt, 1.2 V (ps) | 1346.3 (latch study) | 673 (paper, from the DC state) | 182.2 (latch study) |

On the same wiring, X peaks 0.75 V lower than with the paper's stage. The current with NQ low is five orders
of magnitude smaller, and NQ's critical charge is 3.7 times that of the paper's stage and 4.5 times the
figure of the first `mrl_rlatvbst_1`. The new wiring alone moves the old stages little (2.185 against 2.204 V,
and 4.31 against 4.16 fC).

### 7.4 M3's other plate on NQ

The vbst study `tclsh study/run.tcl vbst mrl_latvbst_1` (deck study/vbst/m2.sp, commit 659de58) runs three
variants of the extracted netlist side by side, which study/vbst/prepare.tcl writes.

- nq is the cell as drawn, with M3's source and drain on NQ.
- y has M3's source and drain on Y, the other reading of the paper's text.
- cut has M3's gate on NQ, so that M3 is cut from X.

Each point starts from the DC state with D = 1 and GATE = 1, and D falls at 1 ns in 50 ps with 5 fF on Q. At
the drawn M2 the plates compare as in the following table.

| figure | nq, tt | y, tt | nq, ss | y, ss |
|---|---|---|---|---|
| X at D's edge (mV) | 577 | 577 | 442 | 442 |
| X's rise from NQ at 10% of VDD (mV) | 497 | 518 | 358 | 381 |
| X's peak (mV) | 1207 | 1154 | 911 | 870 |
| D falling to NQ rising (ps) | 113 | 103 | 179 | 160 |
| D falling to Q falling (ps) | 183 | 168 | 295 | 269 |

On the present cell the plate on Y reads the larger rise, by 21 mV at tt and 23 mV at ss, and NQ rises 10 to
19 ps sooner because M3 no longer loads it. The reading grows only because X stands lower when NQ crosses 10%
(636 against 709 mV at tt). X's peak, which is what drives M2, is 53 mV lower at tt and 41 mV lower at ss. On
Y the reading would pass 500 mV at tt, while at ss neither plate comes near it, so the row bootstrap_vbst stays
missed either way. M3's plate therefore stays on NQ, as the schematic has it.

On the cell as first drawn, the plate on Y rose only 519 mV at tt and 422 mV at ss against 828 and 729 mV on
NQ, and it slowed NQ's rise 2.5 times (the vbst study in the previous datasheet, which read X's rise from D's
edge). NQ then rose through M2 alone. Now MPQ carries NQ's rise whatever M3 does.

### 7.5 M2 at W 0.15 um and L 0.50 um

With MPC in the stage, M2's size no longer sets the static current. The VDD current with NQ low stays between
0.149 and 0.156 nA at tt over every M2 of the vbst study. M2's size now weighs the bootstrap against the check
that finds a cut M3, because M2's gate couples X to NQ as M3 does. The results of the same run are given in
the following table, with the drawn point in bold.

| M2 W/L (um) | rise, nq, tt (mV) | rise, nq, ss (mV) | rise, cut, tt (mV) | rise, cut, ss (mV) | D to Q falling, nq, tt (ps) |
|---|---|---|---|---|---|
| 0.15/0.13 | 463 | 346 | 266 | 225 | 183 |
| 0.15/0.25 | 472 | 347 | 277 | 227 | 183 |
| **0.15/0.50** | **497** | **358** | **309** | **239** | **183** |
| 0.15/1.00 | 556 | 387 | 385 | 276 | 185 |
| 0.15/2.00 | 673 | 455 | 541 | 361 | 187 |
| 0.30/1.00 | 635 | 433 | 498 | 338 | 184 |

At 0.15/0.50 um, X rises 239 mV at ss with M3 cut, well under the 300 mV of bootstrap_floor, so the floor
tells a cut M3 from a working one. At L 1.00 um the margin shrinks to 24 mV, and at L 2.00 um or W 0.30 um a
cell with M3 cut passes the floor. No M2 of the sweep reaches 500 mV at ss. Q's fall changes by 4 ps over the
sweep, because MPQ carries NQ's rise.

## 8. Views

The cell has the following views besides its layout and schematic.

- The Verilog model `cells/mrl_latvbst_1/mrl_latvbst_1.v` gives the function in the project's UDP `mrl_latch`
  (`cells/mrl_udp.v`), with no delays and no power pins. The characteriser's Liberty will give the delays
  ("mosretainlatch: design review of the plan", R-13). The model includes `../mrl_udp.v`, so a simulator needs
  the cell's folder on its include path (`-I cells/mrl_latvbst_1`, as signoff's logic check gives it).
- The Liberty description `char/cells/mrl_latvbst_1.tcl` is written at tt and ss by `char/liberty.tcl`. It has
  no tables yet.

The logic check of the signoff run simulates the extracted cell against both views at tt and ss, and 18 steps
agree at each corner. The check holds each input vector for 6 ns (`step_ns` in signoff/mosretainlatch.toml).
That step was set for the cell as first drawn, whose Q fell through M2 alone in up to 3.2 ns at ss. Q now falls
in 293 ps at ss (section 4.5).

## 9. Faults

Each fault is a patch under tests/faults/ whose first lines say that it is a deliberate test bug. The signoff
run places each in a copy, remakes this cell's GDS where the fault asks for it ("mosretainlatch: design review
of the plan", R-16) and must see the named check fail. The five faults and what caught each in the signoff run
are listed in the following table.

| fault | what the patch does | caught by |
|---|---|---|
| `stale_lef` | the VDD rail of `mrl_tap_1` 10 nm taller in the committed LEF than in the built one | rebuilt, on lef/mrl_tap_1.lef |
| `m3_cut_from_x` | M3's gate on NQ, in the schematic and the layout | spec:bootstrap_floor, with 248.1 mV at ss against 357.7 mV on the clean cell |
| `m3_cut_from_x_layout` | no GatPoly bridge from M2's gate to M3's, the schematic unchanged | lvs, with 16 nets in the layout against 15 in the schematic |
| `d_gate_swapped_labels` | the D and GATE pin labels swapped in the layout script | lvs, on the devices at the ports D and GATE |
| `d_gate_swapped` | the nets D and GATE swapped in the schematic, the labels in the layout | logic, with 7 of 18 steps differing at tt |

With M3 cut from X, lvs passes because both views agree, and NQ still swings fully on MPQ. X still rises
323.9 mV at tt through M2's gate, so only the floor at ss tells the fault.

# mrl_rlatvbst_1

The cell is the VB-ST retention latch of the mosretainlatch library. It is the VB-ST latch `mrl_latvbst_1` with
its keeper on the always-on supply VDDC, so that it keeps its state while a header switch (`mrl_hdrsw_1`) turns
VDD off. It is a positive-level D latch with a sleep input, with 25 transistors in 23 sites.

## 1. Function

The latch is transparent while GATE = 1 and SLEEP_B = 1, as the following table shows.

| SLEEP_B | GATE | D | Q |
|---|---|---|---|
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 |
| 1 | 0 | x | Q before the latch closed |
| 0 | x | x | the kept state, Q valid while VDD is on |

The frame is that of `mrl_latvbst_1`, with the transmission gates driven by the enable EN = GATE & SLEEP_B and
its complement ENB instead of GATE. While EN = 1, TG1 passes D to N1. While EN = 0, TG2 closes the loop
N1 -> I1 -> NQ -> I3 -> N2 -> TG2 -> N1. I2 drives Q from NQ.

The devices are split between the two supplies as the following table shows.

| supply | blocks |
|---|---|
| VDDC | the enable (a NAND2 and an inverter), the VB-ST stage I1, the feedback inverter I3 and TG2 |
| VDD | the output inverter I2 |
| none | TG1, from D to N1 |

SLEEP_B = 0 closes TG1 and holds the loop whatever GATE and D do, also while VDD is off and they float. The
NAND's NMOS stack is cut by SLEEP_B, so a floating GATE draws no current through it.

I1 is the stage of `mrl_latvbst_1` with VDDC in place of VDD. Three diode-connected NMOS (M1A to M1C) charge X
from VDDC, MS bleeds it, and M3, with its gate on X and its source and drain on NQ, lifts X as NQ rises. M2,
gate X, pulls NQ up from PU. MPC is a PMOS from VDDC to PU, with its gate on N1 and its body on VDDC. It feeds
M2 only while N1 is low, so it cuts the stage's static path while NQ is held low and conducts when NQ must rise
(the second review of the plan, case 3). MPQ, from VDDC to NQ and gated by N1, carries NQ's rise. M4 and M5
pull NQ down, and M6 holds Y at VDDC - Vth6 while NQ is high.

The paper's stage bootstraps X well past the kit's rating of 1.6 V for every terminal pair of sg13_lv_nmos and
sg13_lv_pmos, to 2.08 V at 1.32 V on this cell's wiring (section 7). The stage therefore departs from the
paper, as in `mrl_latvbst_1`, and X peaks at 1.24 V at 1.32 V. The cell is within the rating at 1.32 V, at 25 C
and 125 C, where the stress rows bind (section 4.4), and not below 25 C.

### 1.1 Sequence and its rules

The sequence is that of "mosretainlatch: architecture", section 2. The following table gives its steps as the
retention bench (benches/retention.sp) runs them.

| step | time in the bench (ns) | rule |
|---|---|---|
| GATE falls | 2 | The latch closes on D. GATE stays 0 until after SLEEP_B rises. |
| SLEEP_B falls | 5 | GATE must be 0 already. SLEEP_B falling with GATE = 1 closes the latch on D as GATE's fall would. |
| SLEEP rises | 7 | Only after SLEEP_B has fallen. The header turns VDD off. |
| VDD off | 9 to 1009 | Any length. D and GATE may float. The bench pulls VDD below 50 mV for the whole time. |
| SLEEP falls | 1010 | The header turns VDD on, to 95% of VDDC in 0.42 ns at tt and 0.64 ns at ss with 1 pF on VDD (header bench). |
| SLEEP_B rises | 1030 | Only once VDD is back. GATE is still 0. |
| GATE may rise | after 1030 | GATE = 1 at SLEEP_B's rise writes D over the kept state. |
| Q read | 1040 | Q is valid once VDD is back. |

The bench's intervals (2 to 20 ns) are the margins it was run with, not measured least values.

The rules for the user of the cell are these.

- GATE must be 0 before SLEEP_B falls and must stay 0 until after SLEEP_B rises.
- SLEEP must rise only after SLEEP_B has fallen. SLEEP_B must rise only after VDD is back at 95% of VDDC.
- While SLEEP_B = 0, D and GATE are free. They can be driven, floating, or at 0 V with VDD.
- GATE = 1 at the rise of SLEEP_B opens the latch, and D overwrites the kept state.

## 2. Pins

The pins are listed in the following table.

| pin | direction | layer | place (um) |
|---|---|---|---|
| D | input | Metal1 | x = 2.215 to 2.375, y = 0.40 to 2.96 |
| GATE | input | Metal1 | x = 0.515 to 0.675, y = 0.45 to 1.50 |
| SLEEP_B | input | Metal1 | x = 0.995 to 1.195, y = 0.97 to 1.50 |
| Q | output | Metal1 | x = 10.505 to 10.665, y = 0.40 to 2.96 |
| VDD | power | Metal1 | top rail, y = 3.14 to 3.58 |
| VSS | ground | Metal1 | bottom rail, y = -0.22 to 0.22 |
| VDDC | power | Metal2 | band, y = 2.62 to 2.84, full width |

ENB's Metal2 (y = 1.66 to 1.86) crosses D. SLEEP_B's pin is 0.20 um wide, because at 0.16 um its Metal1 would
be 0.085 um2, under M1.d (0.09 um2).

## 3. Devices

The devices of the schematic are listed in the following table.

| name | type | W (um) | L (um) | supply | role |
|---|---|---|---|---|---|
| XMNA | sg13_lv_nmos | 0.50 | 0.13 | - | NAND, series NMOS, gate GATE, ENB to NA |
| XMNB | sg13_lv_nmos | 0.50 | 0.13 | - | NAND, series NMOS, gate SLEEP_B, NA to VSS |
| XMPA | sg13_lv_pmos | 0.72 | 0.13 | VDDC | NAND, parallel PMOS, gate GATE |
| XMPB | sg13_lv_pmos | 0.72 | 0.13 | VDDC | NAND, parallel PMOS, gate SLEEP_B |
| XMN0 | sg13_lv_nmos | 0.50 | 0.13 | VDDC | I0 pull-down, EN = not ENB |
| XMP0 | sg13_lv_pmos | 0.72 | 0.13 | VDDC | I0 pull-up |
| XMN1 | sg13_lv_nmos | 0.50 | 0.13 | - | TG1 NMOS, D to N1, gate EN |
| XMP1 | sg13_lv_pmos | 0.72 | 0.13 | - | TG1 PMOS, D to N1, gate ENB |
| XMN2 | sg13_lv_nmos | 0.50 | 0.13 | - | TG2 NMOS, N2 to N1, gate ENB |
| XMP2 | sg13_lv_pmos | 0.72 | 0.13 | - | TG2 PMOS, N2 to N1, gate EN |
| XM1A | sg13_lv_nmos | 0.15 | 0.13 | VDDC | I1, diode from VDDC to XC1 |
| XM1B | sg13_lv_nmos | 0.15 | 0.13 | - | I1, diode from XC1 to XC2 |
| XM1C | sg13_lv_nmos | 0.15 | 0.13 | - | I1, diode from XC2 to X |
| XMS | sg13_lv_nmos | 1.20 | 0.13 | - | I1, off NMOS from X to VSS, gate VSS |
| XMPC | sg13_lv_pmos | 0.72 | 0.13 | VDDC | I1, VDDC to PU, gate N1 |
| XMPQ | sg13_lv_pmos | 0.50 | 0.13 | VDDC | I1, VDDC to NQ, gate N1 |
| XM2 | sg13_lv_nmos | 0.15 | 0.50 | through MPC | I1, PU to NQ, gate X |
| XM3 | sg13_lv_nmos | 0.30 | 0.50 | - | I1, MOS capacitor, gate X, source and drain NQ |
| XM4 | sg13_lv_nmos | 0.50 | 0.13 | - | I1, NQ to Y, gate N1 |
| XM5 | sg13_lv_nmos | 0.50 | 0.13 | - | I1, Y to VSS, gate N1 |
| XM6 | sg13_lv_nmos | 0.30 | 0.13 | VDDC | I1, VDDC to Y, gate NQ |
| XMN4 | sg13_lv_nmos | 0.50 | 0.13 | VDDC | I3 pull-down, NQ to N2 (feedback) |
| XMP4 | sg13_lv_pmos | 0.72 | 0.13 | VDDC | I3 pull-up |
| XMN5 | sg13_lv_nmos | 0.50 | 0.13 | VDD | I2 pull-down, NQ to Q (output) |
| XMP5 | sg13_lv_pmos | 0.72 | 0.13 | VDD | I2 pull-up |

Every NMOS body is on VSS and every PMOS body on VDDC, as the template's wells set them. Each device has one
finger in the schematic. MS is drawn as two fingers of 0.60 um, which lvs merges into one device (section 6).
I1 takes the sizes of the stage of `mrl_latvbst_1`, with VDDC in place of VDD, so the stage is the one studied
there. MPC takes the frame's PMOS width.

X starts three diode drops below VDDC, and MS bleeds it, so that X stays within the 1.6 V rating at 1.32 V when
M3 bootstraps it. MPQ, from VDDC to NQ and gated by N1, carries NQ's rise, which M2 cannot do alone with X held
that low.

### 3.1 Source of each connection

The following table gives the source of each connection, in "mosretainlatch: architecture" (architecture in
the table), in the second review of the plan of "mosretainlatch: design review of the plan" and in the benches'
datasheet (benches/README.md).

| connection | source | text |
|---|---|---|
| the keeper on VDDC, with the VB-ST stage, I3, TG2 and the enable | architecture, 2 | "Keeper on VDDC: the VB-ST stage, I3 and TG2, and the enable logic EN = GATE & SLEEP_B (NAND plus inverter on VDDC). TG1 and TG2 are driven by EN, not by GATE." |
| TG1's D path and I2 on VDD | architecture, 2 | "On VDD: the D path into TG1 and the output inverter I2." |
| SLEEP_B = 0 holds whatever GATE and D do | architecture, 2 | "SLEEP_B = 0 holds the state and closes TG1 whatever GATE and D do, also while VDD is off and they float." |
| MPC from VDDC to M2's drain, gate N1 | second review of the plan, case 3 | "one way is a PMOS between VDDC and M2's drain, gate N1, body VDDC" |
| M1 as three diodes, MS, MPQ and M3 of 0.30 um | benches/README.md, stress | "The rows hold every pair to 1.6 V, whatever the model." |
| the VB-ST stage and the frame | `mrl_latvbst_1` | as there, with M3's other plate on NQ |

## 4. Figures

Every figure below is simulated on the netlist that Magic extracts from the cell's layout, with wiring
capacitance and no resistance, the kit's models, ngspice 45 and one thread. The signoff figures come from
`signoff run signoff/mosretainlatch.toml --only spec,faults` at commit 9b98e43 (the signoff run in what
follows). The study figures come from the study runs named with them, on the netlist of
`signoff extract signoff/mosretainlatch.toml mrl_rlatvbst_1` from the same layout.

### 4.1 Retention

The retention bench runs the sequence of section 1.1 for kept 1 and kept 0. Each case has its own header
(`mrl_hdrsw_1`) and VDD domain of 10 fF. The results of the signoff run are given in the following table.

| figure | tt | ss | row |
|---|---|---|---|
| kept | 1 | 1 | retention_kept, at least 1 |
| kept_gate_float (GATE floating, pulled to VDDC, while VDD is off) | 1 | 1 | - |
| overwritten (GATE = 1 at SLEEP_B's rise takes D) | 1 | 1 | - |
| highest VDD while off (mV) | 0.009 | 0.020 | - |
| vddc_na_1, kept 1 (nA) | 0.267 | 1.506 | - |
| vddc_na_0, kept 0 (nA) | 0.194 | 1.146 | - |
| vddc_na, the greater (nA) | 0.267 | 1.506 | retention_current, at most 1,000, at tt |
| VDD back at the end (% of VDDC) | 100.0 | 100.0 | - |

The bench reads the VDDC current as its mean from 900 to 1000 ns, 0.9 us into the sleep. The DC states of the
ret study give 0.237 nA with 1 kept and 0.172 nA with 0 kept at tt (section 7.2), so the sleep has settled by
then.

tests/retention.test runs the bench on a copy whose keeper is wired to VDD
(tests/cases/retention/keeper_on_vdd.patch, on the schematic). It gives kept = 0, with VDD below 50 mV
throughout. On copies whose bench switch holds VDD at 60 mV and at 40 mV, both values read back, and the bench
gives kept = 0 and kept = 1, so the 50 mV rule alone decides. A run that ends before the read-backs gives no
kept figure, and fails. tests/benches.test runs the bench on behavioural stand-ins. A header stuck on (VDD never
below 50 mV) and a Q that never comes back each give kept = 0.

### 4.2 Static hold

The hold bench holds the latch with VDD on, GATE = 0 and D at the rail opposite the stored value, with VDDC
tied to VDD. It gives ret_ok = 1 at tt and ss. X and the current of VDD and VDDC together are given in the
following table (signoff run). Stored 1 is the state with NQ low.

| corner | X, stored 1 / 0 (V) | stored 1 (nA) | stored 0 (nA) |
|---|---|---|---|
| tt, 1.2 V, 25 C | 0.587 / 0.605 | 0.254 | 0.201 |
| ss, 1.08 V, 125 C | 0.460 / 0.461 | 1.461 | 1.307 |

### 4.3 Bootstrap

The bootstrap bench and its rows read `mrl_latvbst_1` alone. In this cell the stage study (section 7.1)
gives X's rise from NQ at 10% of VDD as 397 mV at tt, 1.2 V, 25 C and 280 mV at ss, 1.08 V, 125 C, with X
peaking at 1.076 V and 0.813 V. NQ reaches VDDC at every point of the study. X rises less than in
`mrl_latvbst_1` (497.5 and 357.7 mV) on a different wiring, in which 0.58 fF of X's 1.11 fF goes to VSS
against 0.31 fF of 1.03 fF there (section 6.1). No row reads this cell's rise, so the project's floor of 300 mV,
which binds `mrl_latvbst_1`, does not hold it, and an M3 cut from X in this cell alone would pass every check
(signoff/pending).

### 4.4 Device stress

The stress bench runs this cell through the six sequences it shares with `mrl_latvbst_1` and four of SLEEP_B,
at 1.32 V (benches/README.md, section 3.5). The results of the signoff run are given in the following table,
with the worst device from stress_worst.txt of the same run.

| point | ret_max_v (V) | share of 1.6 V (%) | worst device | pair | sequence | time (ns) |
|---|---|---|---|---|---|---|
| tt, 1.32 V, 25 C | 1.488 | 93.0 | M2 | VSB | d_pulse | 1.095 |
| tt, 1.32 V, 125 C | 1.457 | 91.1 | M2 | VSB | d_pulse | 1.095 |
| ss, 1.32 V, 25 C | 1.509 | 94.3 | M2 | VSB | gate_rise_0 | 1.195 |
| ss, 1.32 V, 125 C | 1.479 | 92.4 | M2 | VSB | d_pulse | 1.105 |

The row stress_ret (at most 1.6 V) passes with 1.509 V at ss and 25 C. M2 (X11 in the extracted netlist) is
the worst device at every point, from its source PU to its body, each time just after N1 rises. MPC then turns
off, and its gate lifts PU above VDDC. X itself peaks at 1.237 V at 1.32 V (tt, 25 C) and at 1.277 V at the
kit's fast corner at -40 C (section 7.1). The retention entry of section 1.1 (GATE = 0, then SLEEP_B falls),
which the stress bench does not run, floats NA below VSS through XMNB's gate and so takes XMNA from drain to
source to the rating at 25 C and past it at -40 C.

### 4.5 Critical charge of NQ

The stage study strikes NQ, held high in the closed latch, with a double-exponential current to VSS (5 ps rise
and 50 ps fall constants) and finds the least charge that flips Q. At tt, 1.2 V and 25 C it is 16.52 fC
(`tclsh study/run.tcl stage mrl_latvbst_1 mrl_rlatvbst_1`, commit 6b3fe35). The stage as first drawn in this
cell (the variant mpc) flips at 4.31 fC on the same wiring.

### 4.6 Transient check

The transient check `tclsh study/run.tcl latch mrl_rlatvbst_1` (decks study/latch/tran.sp and vm.sp, commit
2076729) is not a signoff bench. It runs as for `mrl_latref_1`, with SLEEP_B tied to VDDC by
study/latch/prepare.tcl. The results are given in the following table.

| figure | tt | ss |
|---|---|---|
| D to Q, Q rising (ps) | 190.8 | 308.8 |
| D to Q, Q falling (ps) | 161.9 | 258.4 |
| GATE to Q, Q rising (ps) | 284.0 | 461.0 |
| GATE to Q, Q falling (ps) | 264.8 | 428.8 |
| least Q while holding 1, D toggling (V) | 1.19989 | 1.07988 |
| greatest Q while holding 0, D toggling (mV) | 0.077 | 0.101 |

Q falls as NQ rises, which MPQ carries. On the cell as first drawn, D to Q falling took 804.5 ps at tt and
1895.6 ps at ss (previous datasheet). GATE reaches the transmission gates through the NAND and I0, so GATE to Q
is slower than in `mrl_latvbst_1` (284.0 against 255.8 ps rising and 264.8 against 194.2 ps falling, at tt).

The ramp of vm.sp reads D where NQ crosses N1, at 0.759 V rising and 0.625 V falling at tt, and at 0.687 V and
0.562 V at ss, as in `mrl_latvbst_1`.

## 5. Area

The cell is compared with `mrl_latvbst_1` and the kit's latch in the following table.

| cell | sites | outline (um) | lvs area (um2) | drawn box (um) | drawn box (um2) |
|---|---|---|---|---|---|
| mrl_rlatvbst_1 | 23 | 11.04 x 3.36 | 37.094 | 11.04 x 3.89 | 42.95 |
| mrl_latvbst_1 | 19 | 9.12 x 3.36 | 30.643 | 9.12 x 3.89 | 35.48 |
| sg13g2_dlhq_1 (kit LEF) | - | 8.16 x 3.78 | 30.84 | - | - |

The lvs area is the figure `mrl_rlatvbst_1.area_um2` of the signoff run. It is 120.3% of the kit cell, which has
no retention, and 121% of `mrl_latvbst_1`. The stretch row area_ret takes the drawn bounding box, which includes
the VSS rail below the outline and the NWell above it, and it passes with 42.95 um2 against 46.27 um2 (1.5
times the kit cell). The cell as first drawn took 20 sites.

## 6. Layout

The layout is built by Magic from the cell's layout script on the template. It is 23 sites wide (11.04 um). The
Activ islands are listed from left to right in the following table.

| island | devices | x, NMOS row (um) | x, PMOS row (um) |
|---|---|---|---|
| 1 | NAND and I0 | 0.105 to 1.935 | 0.105 to 1.935 |
| 2 | TG1, TG2, I3, M5, M4 and M3 (TG1, TG2 and I3 in the PMOS row) | 2.145 to 5.965 | 2.145 to 3.975 |
| 3 | MPC and MPQ | none | 4.725 to 6.075 |
| 4 | M2, the upper deck over M3 | 4.725 to 5.965 | none |
| 5 | MS, the diodes M1C, M1B and M1A, and M6 | 6.175 to 9.715 | none |
| 6 | I2 | 9.925 to 10.735 | 9.925 to 10.735 |

The contact columns of each island are shown below, left to right. A gate's net stands between bars, and the
devices of I3 and I1 are named below their gates. NA has no contact.

```
NMOS row
NAND, I0     ENB |GATE| NA |SLEEP_B| VSS |ENB| EN
TG1, TG2     D |EN| N1 |ENB| N2
I3, I1       N2 |NQ| VSS |N1| Y |N1| NQ |X| NQ
                MN4       M5     M4     M3
upper deck                         PU |X| NQ
                                       M2
MS to M6     X |VSS| VSS |VSS| X |XC2| XC2 |XC1| XC1 |VDDC| VDDC |NQ| Y
                MS        MS       M1C       M1B        M1A          M6
I2           VSS |NQ| Q

PMOS row
NAND, I0     VDDC |GATE| ENB |SLEEP_B| VDDC |ENB| EN
TG1, TG2     D |ENB| N1 |EN| N2
I3           N2 |NQ| VDDC
                MP4
MPC, MPQ     PU |N1| VDDC |N1| NQ
                MPC       MPQ
I2           VDD |NQ| Q
```

The gates of the NAND, I0, I3 and I2 run through both rows. M4's gate stops under the PMOS row, and GatPoly
takes it on to the gates of MPC and MPQ. MPC and MPQ share the VDDC contact at x = 5.385 um, with PU at the
island's left end, over M2's PU contact, and NQ at its right end (x = 5.925 um). MPQ (W = 0.50 um) is a step at
the top of the PMOS row, at y = 2.56 to 3.06 um. No PMOS lies over M5, M4, MS, the diodes or M6.

M3 and M2 share one gate of L = 0.50 um at x = 5.345 um, which crosses two decks. M3's deck (W = 0.30 um) runs
at y = 0.38 to 0.68 um from a step in M4's Activ. M2's deck runs at y = 1.01 to 1.31 um, 0.21 um (Act.b) above
M4's Activ, and M2's channel (W = 0.15 um) is a neck at y = 1.16 to 1.31 um between contact pads of 0.30 um. The
NQ contacts of both decks share the column at x = 5.815 um. PU's contact in the upper deck lies at x = 4.875 um,
Gat.d clear of M4's gate, above M4's NQ contact at x = 4.845 um. Because the decks are stacked, M3 adds nothing
to the row's width.

MS is drawn as two fingers of W = 0.60 um at y = 0.30 to 0.90 um, with X on both sides and VSS between them.
Its gates are joined in GatPoly and tied to the VSS column by a poly contact at (6.835, 1.12).

The diodes M1C, M1B and M1A have their channels (W = 0.15 um) as necks at y = 0.65 to 0.80 um between contact
pads of 0.30 x 0.30 um. Each Activ step lies Gat.d (0.07 um) from its gate, so the contacts beside a neck stand
0.285 um from the gate's centre instead of 0.255 um. Each diode's gate is tied to the contact column on its
right (XC2, XC1 and VDDC) by a poly contact at y = 1.02 um, shifted 0.14 um from the column towards the gate.

M1A and M6 share their VDDC drain. M6 (W = 0.30 um) lies at y = 0.50 to 0.80 um, with Y's contact in it.

Only I2's PMOS (MP5) takes its source from the VDD rail. Every other supply contact is on VDDC, through a Via1 on
the band at y = 2.73 um.

### 6.1 Wiring

The Metal2 runs are listed below.

- N1, lower arm, at y = 0.53 um.
- Y at 0.65 um.
- NQ at 1.35 um.
- ENB at 1.76 um.
- N1, upper arm, at 2.31 um, below the VDDC band.

The nets are wired as follows.

- N1 is a Metal2 C with arms at y = 0.53 and 2.31 um and an upright at x = 3.12 um, on the left of NQ's Via1 on
  I3's gate. The upper arm runs on to a poly contact on M4's gate at (4.47, 1.89). M4's and M5's gates join in
  GatPoly at y = 0.87 to 1.00 um, and GatPoly at y = 2.035 to 2.165 um takes M4's gate on to MPC's and MPQ's.
- NQ joins M4's drain (x = 4.845 um) to the column of the decks (x = 5.815 um) on Metal1 at y = 0.44 to
  0.60 um, under M3's gate. The run keeps 0.22 um (M1.e) to the VSS rail, because it is longer than 1.0 um.
  MPQ's drain at x = 5.925 um comes down on Metal1 to y = 1.95 um and across to the column. A Via1 at
  (5.815, 1.35) puts the column on the Metal2 at y = 1.35 um, from x = 3.68 to 9.965 um, which reaches a poly
  contact on a stub of I3's gate at (3.825, 1.35) and one at (9.82, 1.35) on the GatPoly from M6's gate to
  I2's gate.
- X leaves the gate of M3 and M2 upwards and runs in GatPoly at y = 1.535 to 1.665 um, under NQ's column, to a
  poly contact at (6.325, 1.60) on MS's left drain. Metal1 at y = 1.60 um crosses over MS's VSS contact to its
  right drain at x = 7.345 um, which is also M1C's source.
- PU runs on Metal1 straight down at x = 4.875 um from MPC's drain to M2's drain in the upper deck.
- Y runs on Metal2 at y = 0.65 um from the column between M4 and M5 (x = 4.335 um) to M6's source
  (x = 9.565 um).
- EN leaves I0 by its output strip at x = 1.785 um. A poly contact at (1.925, 1.10) and GatPoly at y = 1.10 um
  take it to TG1's NMOS gate, and the jog at y = 1.42 um to TG2's PMOS gate.
- ENB joins the NAND's drains (x = 0.255 and 0.765) on Metal1 at y = 1.76 um, which ends on a poly contact on
  I0's gate at (1.445, 1.76). Metal2 at y = 1.76 um carries ENB to the transmission gates' crossing, with poly
  contacts at (2.945, 1.02) and (2.665, 1.82).
- GATE and SLEEP_B have poly contacts on the NAND's gates at (0.595, 1.10) and (1.075, 1.10).
- VDDC has a Via1 at y = 2.73 um on the PMOS sources at x = 0.255, 1.275, 3.825 and 5.385 um, and on the shared
  drain of M1A and M6 at x = 9.055 um. That drain's Metal1 rises from y = 0.52 um through the empty PMOS row, and
  M1A's gate is tied to it by its poly contact at (8.915, 1.02).

The wiring capacitance of X extracted by `signoff extract signoff/mosretainlatch.toml mrl_rlatvbst_1` is split
as in the following table. N1's wiring in the same run is 2.04 fF.

| net | total (fF) | VSS | NQ | VDDC | XC2 | the rest |
|---|---|---|---|---|---|---|
| X | 1.11 | 0.58 | 0.25 | 0.09 | 0.07 | 0.12 |

### 6.2 Labels

The top cell carries the labels in the following table, so that benches can probe the nets under a layout
fault.

| label | layer | place (um) |
|---|---|---|
| N1 | Metal2 | (3.12, 1.50) |
| NQ | Metal1 | (5.815, 0.90) |
| N2 | Metal1 | (3.315, 1.89) |
| X | Metal1 | (6.325, 1.00) |
| Y | Metal1 | (4.335, 0.45) |
| EN | Metal1 | (1.785, 1.89) |
| ENB | Metal1 | (0.255, 1.00) |
| PU | Metal1 | (4.875, 1.60) |
| XC1 | Metal1 | (8.485, 0.65) |
| XC2 | Metal1 | (7.915, 0.65) |

## 7. Sizes and the study behind them

I1 takes the sizes of the stage of `mrl_latvbst_1`, whose section 7 gives the study behind them and its
conclusion. The figures of this cell's own variants and the keeper's current with and without MPC are given
below.

### 7.1 The stage study

The stage study `tclsh study/run.tcl stage mrl_latvbst_1 mrl_rlatvbst_1` (study/stage, commit 6b3fe35) writes
the same five variants of this cell as of `mrl_latvbst_1` (library, paper, mpc, hv_m1 and restorer, described
in its section 7.1), with VDDC as the stage supply. Each keeps the layout's wiring capacitance. The mpc variant
is the stage with which this cell was first drawn. The window table below gives X's peak and X's rise from NQ
at 10% of VDD, in mV, with the verdicts on the rows of that section.

| variant | tt 1.20 V 25 C | tt 1.20 V 125 C | tt 1.32 V 25 C | tt 1.32 V 125 C | ss 1.08 V 125 C | ss 1.32 V 25 C | ss 1.32 V 125 C | ss 1.08 V 25 C | ss 1.08 V -40 C | ff 1.32 V -40 C | rating | bootstrap | write |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| library | 1076 / 397 | 1062 / 411 | 1237 / 472 | 1231 / 488 | 813 / 280 | 1075 / 375 | 1131 / 416 | 800 / 256 | 633 / 218 | 1277 / 515 | yes | no | yes |
| paper | 1821 / 804 | 1898 / 799 | 2006 / 888 | 2079 / 882 | 1696 / 711 | 1976 / 881 | 2060 / 878 | 1598 / 704 | 1397 / 567 | 1972 / 897 | no | no | no |
| mpc | 1909 / 806 | 1995 / 801 | 2102 / 890 | 2185 / 883 | 1774 / 714 | 2058 / 885 | 2153 / 879 | 1669 / 714 | 1561 / 677 | 2080 / 898 | no | yes | yes |
| hv_m1 | 1603 / 797 | 1745 / 824 | 1811 / 907 | 1927 / 911 | 1555 / 724 | 1690 / 796 | 1920 / 904 | 1079 / 378 | 788 / 174 | 1771 / 917 | no | yes | no |
| restorer | 1240 / 440 | 1278 / 466 | 1415 / 514 | 1458 / 541 | 949 / 204 | 1380 / 473 | 1467 / 515 | 850 / 134 | 683 / 42 | 1392 / 529 | yes | no | no |

The figures behind the bootstrap and write rows are given in the following table. The static current is that
of VDD and VDDC together in the worse stored state, and the critical charge is taken at tt, 1.2 V and 25 C.
A write that did not complete within 10 ns is given as none.

| variant | static, tt 1.2 V 25 C (nA) | static, ss 1.08 V 125 C (nA) | NQ after 10 ns, ss 1.08 V 25 C (%) | NQ after 10 ns, ss 1.08 V -40 C (%) | D to Q falling, tt 1.2 V 25 C (ps) | D to Q falling, ss 1.08 V 125 C (ps) | critical charge of NQ (fC) |
|---|---|---|---|---|---|---|---|
| library | 0.221 | 1.66 | 100.0 | 100.0 | 164 | 262 | 16.52 |
| paper | 19,770 | 11,362 | 99.9 | 82.9 | 606 | 979 | 4.28 |
| mpc | 1.35 | 2.02 | 100.0 | 96.3 | 524 | 859 | 4.31 |
| hv_m1 | 38.0 | 5.96 | 57.9 | 33.3 | 1432 | 1772 | 2.96 |
| restorer | 0.214 | 1.60 | 36.3 | 18.5 | 7472 | none | 9.65 |

As in `mrl_latvbst_1`, no variant meets the 1.6 V rating and the bootstrap row together. The restorer keeps
the rating in this cell (1.467 V at most), but X rises only 204 mV at ss 1.08 V 125 C, and NQ reaches only
50% of VDDC there within 10 ns. The library's stage keeps the rating, writes at every point and holds NQ with
the largest critical charge of the five.

### 7.2 The keeper's current, with and without MPC

The ret study `tclsh study/run.tcl ret mrl_rlatvbst_1` (decks study/ret/cut.sp and rise.sp, commit 2076729) is
not a signoff bench. It runs two variants of the extracted netlist, which study/ret/prepare.tcl writes.

- cut is the cell as drawn.
- nocut has M2's drain moved from PU to VDDC, which leaves MPC driving PU alone.

For the retained figures, SLEEP_B = 0, GATE = 0 and D = 0. Each state is a DC operating point found with VDD on
and then followed as VDD is swept to 0 V. For NQ's rise, the latch is transparent and starts from the DC state
with D = 1. D falls in 50 ps, with 5 fF on Q. The results are given in the following table.

| figure | cut, tt | nocut, tt | cut, ss | nocut, ss |
|---|---|---|---|---|
| VDDC current retained, stored 1, NQ low (nA) | 0.237 | 5,096 | 1.477 | 1,310 |
| VDDC current retained, stored 0, NQ high (nA) | 0.172 | 0.172 | 1.194 | 1.194 |
| D falling to NQ rising (ps) | 98.9 | 96.3 | 153.8 | 151.1 |
| D falling to Q falling (ps) | 163.9 | 161.2 | 261.6 | 258.9 |
| X's rise from NQ at 10% of VDD (mV) | 397 | 366 | 280 | 263 |

MPC takes the retained current with NQ low from 5,096 nA to 0.237 nA at tt, under the 1,000 nA of the row
retention_current. Without MPC, M2's path from VDDC fights M4 and M5. With MPQ carrying NQ's rise, MPC delays
it by 2.6 ps at tt, and X rises 31 mV more.

## 8. Views

The cell has the following views besides its layout and schematic.

- The Verilog model `cells/mrl_rlatvbst_1/mrl_rlatvbst_1.v` gives the function in the project's UDP
  `mrl_latch` (`cells/mrl_udp.v`), with no delays and no power pins. Q follows D while GATE = 1 and
  SLEEP_B = 1 and holds otherwise, because the enable is GATE & SLEEP_B, as the cell's NAND and inverter on
  VDDC make it. The characteriser's Liberty will give the delays ("mosretainlatch: design review of the plan",
  R-13). A simulator needs the cell's folder on its include path (`-I cells/mrl_rlatvbst_1`).
- The Liberty description `char/cells/mrl_rlatvbst_1.tcl` is written at tt and ss by `char/liberty.tcl`. It has
  no tables yet.

The logic check of the signoff run simulates the extracted cell against both views at tt and ss, and 60 steps
agree at each corner. The check holds each input vector for 6 ns (`step_ns`), as for `mrl_latvbst_1`. VDDC is
held at the corner's supply (`bias`, "mosretainlatch: design review of the plan", R-15). The check does not
turn VDD off, which the retention bench does.

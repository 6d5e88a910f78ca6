# mrl_rlatvbst_1

The VB-ST retention latch of the mosretainlatch library: the VB-ST latch `mrl_latvbst_1` with its keeper on
the always-on supply VDDC, so that it keeps its state while a header switch (`mrl_hdrsw_1`) turns VDD off.
A positive-level D latch with a sleep input: transparent while GATE = 1 and SLEEP_B = 1. Twenty sites,
21 transistors. Pins D, GATE, SLEEP_B, Q, VDD, VSS, VDDC.

## Function

| SLEEP_B | GATE | D | Q |
|---|---|---|---|
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 |
| 1 | 0 | x | Q before the latch closed |
| 0 | x | x | the kept state; Q valid while VDD is on |

- On VDDC, the keeper: the enable EN = GATE & SLEEP_B (a NAND2 and an inverter), the VB-ST stage I1, the
  feedback inverter I3 and TG2.
- On VDD: the output inverter I2. TG1, from D to N1, has no supply.
- TG1 and TG2 are driven by EN and ENB, not by GATE. SLEEP_B = 0 closes TG1 and holds the loop
  N1 -> I1 -> NQ -> I3 -> N2 -> TG2 -> N1 whatever GATE and D do, also while VDD is off and they float: the NAND's
  NMOS stack is cut by SLEEP_B, so a floating GATE draws no current through it.
- MPC, a PMOS from VDDC to M2's drain PU, gate N1, body VDDC, cuts the VB-ST stage's static path while NQ is low
  and conducts when NQ must rise (second review of the plan, case 3).

## Sequence and its rules

The sequence of the plan's section 2, as the retention bench (benches/retention.sp) runs it:

| step | time in the bench (ns) | rule |
|---|---|---|
| GATE falls | 2 | the latch closes on D; GATE stays 0 until after SLEEP_B rises |
| SLEEP_B falls | 5 | GATE must be 0 already: SLEEP_B falling with GATE = 1 closes the latch on D as GATE's fall would |
| SLEEP rises | 7 | only after SLEEP_B has fallen: the header turns VDD off |
| VDD off | 9 to 1009 | any length; D and GATE may float; the bench pulls VDD below 50 mV for the whole time |
| SLEEP falls | 1010 | the header turns VDD on: 95% of VDDC in 0.42 ns at tt and 0.64 ns at ss with 1 pF on VDD (header bench) |
| SLEEP_B rises | 1030 | only once VDD is back; GATE still 0 |
| GATE may rise | after 1030 | GATE = 1 at SLEEP_B's rise writes D over the kept state |
| Q read | 1040 | Q is valid once VDD is back |

The bench's intervals (2 to 20 ns) are the margins it was run with, not measured least values.

The rules, for a datasheet:
- GATE = 0 before SLEEP_B falls, and until after SLEEP_B rises.
- SLEEP rises only after SLEEP_B has fallen; SLEEP_B rises only after VDD is back at 95% of VDDC.
- While SLEEP_B = 0, D and GATE are free: driven, floating, or at 0 V with VDD.
- GATE = 1 at the rise of SLEEP_B opens the latch: the kept state is overwritten by D.

## Where each connection comes from

| connection | source | text |
|---|---|---|
| the keeper on VDDC: VB-ST stage, I3, TG2 and the enable | plan, 2 | "Keeper on VDDC: the VB-ST stage, I3 and TG2, and the enable logic EN = GATE & SLEEP_B (NAND plus inverter on VDDC). TG1 and TG2 are driven by EN, not by GATE." |
| TG1's D path and I2 on VDD | plan, 2 | "On VDD: the D path into TG1 and the output inverter I2." |
| SLEEP_B = 0 holds whatever GATE and D do | plan, 2 | "SLEEP_B = 0 holds the state and closes TG1 whatever GATE and D do, also while VDD is off and they float." |
| MPC from VDDC to M2's drain, gate N1 | second review of the plan, case 3 | "one way is a PMOS between VDDC and M2's drain, gate N1, body VDDC" |
| the VB-ST stage and the frame | `mrl_latvbst_1` | as there, with M3's other plate on NQ |

## Devices

| name | function | W (um) | L (um) | supply |
|---|---|---|---|---|
| XMNA, XMNB | NAND, series NMOS, gates GATE and SLEEP_B, ENB to VSS | 0.50 | 0.13 | - |
| XMPA, XMPB | NAND, parallel PMOS, gates GATE and SLEEP_B | 0.72 | 0.13 | VDDC |
| XMN0, XMP0 | I0, EN = not ENB | 0.50, 0.72 | 0.13 | VDDC |
| XMN1, XMP1 | TG1, D to N1, gates EN and ENB | 0.50, 0.72 | 0.13 | - |
| XMN2, XMP2 | TG2, N2 to N1, gates ENB and EN | 0.50, 0.72 | 0.13 | - |
| XM1 | I1, VDDC to X, gate VDDC | 0.50 | 0.13 | VDDC |
| XMPC | I1, VDDC to PU, gate N1 | 0.72 | 0.13 | VDDC |
| XM2 | I1, PU to NQ, gate X | 0.15 | 0.50 | through MPC |
| XM3 | I1, MOS capacitor: gate X, source and drain NQ | 0.50 | 0.50 | - |
| XM4, XM5 | I1, NQ to Y and Y to VSS, gates N1 | 0.50 | 0.13 | - |
| XM6 | I1, VDDC to Y, gate NQ | 0.30 | 0.13 | VDDC |
| XMN4, XMP4 | I3, NQ to N2 (feedback) | 0.50, 0.72 | 0.13 | VDDC |
| XMN5, XMP5 | I2, NQ to Q (output) | 0.50, 0.72 | 0.13 | VDD |

All NMOS are `sg13_lv_nmos` with their bodies on VSS, all PMOS `sg13_lv_pmos` with their bodies on VDDC, one
finger each. I1's NMOS take the sizes of `mrl_latvbst_1`, so the stage is the one studied there; MPC takes the
frame's PMOS width.

## The keeper's current, with and without MPC

`tclsh study/run.tcl ret mrl_rlatvbst_1` (decks study/ret/cut.sp and rise.sp; not a signoff bench) runs two
variants of the extracted netlist, written by study/ret/prepare.tcl: `cut`, as drawn, and `nocut`, with M2's
drain moved from PU to VDDC (the stage of `mrl_latvbst_1`). Retained: SLEEP_B = 0, GATE = 0, D = 0, each state a
DC operating point found with VDD on and then followed as VDD is swept to 0 V. NQ's rise: transparent, from the
DC state with D = 1, D falls in 50 ps, 5 fF on Q.

| figure | cut, tt | nocut, tt | cut, ss | nocut, ss |
|---|---|---|---|---|
| VDDC current retained, stored 1, NQ low (nA) | 0.256 | 19,770 | 1.207 | 11,357 |
| VDDC current retained, stored 0, NQ high (nA) | 0.730 | 0.730 | 1.342 | 1.342 |
| D falling to NQ rising (ps) | 280.1 | 347.7 | 443.2 | 541.2 |
| D falling to Q falling (ps) | 460.1 | 576.3 | 753.7 | 931.1 |
| X's rise as NQ rises (mV) | 952 | 818 | 843 | 720 |

- MPC takes the stored-1 current from 19,770 nA to 0.256 nA at tt, under the row retention_current's 1,000 nA.
- It does not slow NQ's rise: NQ rises 19% sooner with it at tt, and X rises higher. Why was not simulated
  apart.
- The nocut figures repeat those of `mrl_latvbst_1` (hold bench, 19,770 nA at tt), a second simulation of the
  same stage in another cell.

X rises above VDDC: to 1.926 V at tt and 1.788 V at ss in rise.sp. As in `mrl_latvbst_1`, NQ and PU sit under X
then, and signoff does not check voltages across devices.

## Figures

All on the netlist of `signoff extract signoff/mosretainlatch.toml mrl_rlatvbst_1` (Magic, wiring capacitance,
no resistance), with the kit's models, ngspice 45, one thread.

Retention, the retention bench (`signoff sim signoff/mosretainlatch.toml retention`, and `signoff run`), for
kept 1 and kept 0, each case on its own header (`mrl_hdrsw_1`) and VDD domain of 10 fF:

| figure | tt | ss | row |
|---|---|---|---|
| kept | 1 | 1 | retention_kept, at least 1 |
| kept_gate_float (GATE floating, pulled to VDDC, while VDD is off) | 1 | 1 | - |
| overwritten (GATE = 1 at SLEEP_B's rise takes D) | 1 | 1 | - |
| highest VDD while off, 20 to 1009 ns (mV) | 0.011 | 0.021 | - |
| vddc_na_1, kept 1 (nA) | 0.286 | 1.230 | - |
| vddc_na_0, kept 0 (nA) | 2.421 | 2.085 | - |
| vddc_na, the greater (nA) | 2.421 | 2.085 | retention_current, at most 1,000, at tt |

- The bench reads the VDDC current as its mean from 900 to 1000 ns, 0.9 us into the sleep. With 0 kept, NQ is
  then still rising, so the bench reads more than the DC state: 2.421 nA against the study's 0.730 nA at tt. A
  scratch transient of the schematic at tt, from the kept-0 state with VDD at 0 V, had NQ at 0.84 V after 1 us
  and 1.07 V after 1 ms.
- tests/retention.test runs the bench on a copy whose keeper is wired to VDD (tests/cases/retention/
  keeper_on_vdd.patch, on the schematic): kept = 0, with VDD below 50 mV throughout. On copies whose bench
  switch holds VDD at 60 mV and at 40 mV, both values read back and the bench gives kept = 0 and kept = 1: the
  50 mV rule alone decides. A run that ends before the read-backs gives no kept figure, and fails.
  tests/benches.test runs it on behavioural stand-ins: a header stuck on (VDD never below 50 mV) and a Q that
  never comes back each give kept = 0.

Static hold with VDD on, the hold bench: ret_ok = 1 at tt and ss; 0.273 nA stored 1 and 1.331 nA stored 0 at tt,
1.191 and 1.702 nA at ss (VDD and VDDC together).

Transient check, `tclsh study/run.tcl latch mrl_rlatvbst_1` (decks study/latch/tran.sp and vm.sp, SLEEP_B tied
to VDDC by study/latch/prepare.tcl; not a signoff bench), as for `mrl_latref_1`:

| figure | tt | ss |
|---|---|---|
| D to Q, Q rising (ps) | 168.0 | 280.0 |
| D to Q, Q falling (ps) | 804.5 | 1895.6 |
| GATE to Q, Q rising (ps) | 279.1 | 450.0 |
| GATE to Q, Q falling (ps) | 777.4 | 1602.7 |
| least Q while holding 1, D toggling (V) | 1.19989 | 1.07987 |
| greatest Q while holding 0, D toggling (mV) | 0.073 | 0.121 |

Q falls through M2, MPC and NQ's rise, as in `mrl_latvbst_1`; from the DC state (study above) it falls in 460 ps
at tt. GATE reaches the transmission gates through the NAND and I0, so GATE to Q is slower than in
`mrl_latvbst_1` on Q's rise (279.1 against 228.0 ps at tt) and faster on its fall (777.4 against 1035.2 ps).

## Views

- Verilog model: `cells/mrl_rlatvbst_1/mrl_rlatvbst_1.v`, the function in the project's UDP `mrl_latch`, no delays (the
  characteriser's Liberty will give them, design review R-13).
- Liberty: the description `char/cells/mrl_rlatvbst_1.tcl`, written at tt and ss by `char/liberty.tcl`, with no tables
  yet.
- The logic check of `signoff run` simulates the extracted cell against both at tt and ss: 60 steps agree
  at each corner.
- The check holds each input vector 6 ns (`step_ns`), as for `mrl_latvbst_1`. At the 1.8 ns that the check takes
  from this Liberty, 2 of 60 steps failed at ss; a trial at 3 ns passed. VDDC is held at the corner's supply (`bias`, design review R-15); the check does not turn VDD off:
  the retention bench does.

## Pins

| pin | direction | layer | place (um) |
|---|---|---|---|
| D | input | Metal1 | x = 2.215 to 2.375, y = 0.40 to 2.96 |
| GATE | input | Metal1 | x = 0.515 to 0.675, y = 0.45 to 1.50 |
| SLEEP_B | input | Metal1 | x = 0.995 to 1.195, y = 0.97 to 1.50 |
| Q | output | Metal1 | x = 9.135 to 9.295, y = 0.40 to 2.96 |
| VDD | power | Metal1 | top rail, y = 3.14 to 3.58 |
| VSS | ground | Metal1 | bottom rail, y = -0.22 to 0.22 |
| VDDC | power | Metal2 | band, y = 2.62 to 2.84, full width |

- ENB's Metal2 (y = 1.66 to 1.86) crosses D.
- SLEEP_B's pin is 0.20 um wide: at 0.16 um its Metal1 would be 0.085 um2, under M1.d (0.09 um2).

## Area

| cell | sites | width x height (um) | area (um2) |
|---|---|---|---|
| mrl_rlatvbst_1 | 20 | 9.60 x 3.36 | 32.256 |
| mrl_latvbst_1 | 16 | 7.68 x 3.36 | 25.805 |
| sg13g2_dlhq_1 (kit LEF) | - | 8.16 x 3.78 | 30.845 |

- 32.256 um2 is the figure `mrl_rlatvbst_1.area_um2` of `signoff run signoff/mosretainlatch.toml`: 104.6% of the
  kit cell, which has no retention, and 125% of `mrl_latvbst_1`.
- The stretch row `area_ret` takes the drawn bounding box: 9.60 x 3.89 = 37.344 um2, under its 46.27 um2 (1.5
  times the kit cell).
- The NMOS row sets the width: ENB, EN, D, X, PU, Y, Q and VSS each end an odd number of NMOS channels, so the
  row needs four Activ islands, which span 9.47 um; 19 sites are 9.12 um.

## Layout

Built by Magic from the cell's layout script on the template. Left to right:

- NAND and I0, one island in each row, x = 0.105 to 1.935 um. NMOS: ENB | GATE | NA | SLEEP_B | VSS | ENB | EN
  (NA has no contact). PMOS: VDDC | GATE | ENB | SLEEP_B | VDDC | ENB | EN. All three gates run through both rows.
- TG1, TG2, I3 and I1 but M1 and M6, one island in each row. NMOS: D | EN | N1 | ENB | N2 | NQ (MN4) | VSS |
  N1 (M5) | Y | N1 (M4) | NQ | X (M3, L = 0.50) | NQ | X (M2, L = 0.50) | PU, x = 2.145 to 6.815 um; M2's
  W = 0.15 um channel is a neck at y = 0.65 to 0.80 um. PMOS: D | ENB | N1 | EN | N2 | NQ (MP4) | VDDC |
  (no gate) | VDDC | N1 (MPC) | PU, x = 2.145 to 4.995 um. M4's gate runs on up as MPC's.
- M1 and M6, one NMOS island, x = 7.025 to 8.345 um: X | VDDC (M1) | VDDC | NQ (M6) | Y; M6's W = 0.30 um is a
  step at y = 0.50 to 0.80 um.
- I2, x = 8.555 to 9.365 um: VSS | NQ | Q in the NMOS row, VDD | NQ | Q in the PMOS row.
- No PMOS lies over M2, M3, M1 or M6.

Wiring:
- N1: Metal2 C with arms at y = 0.53 and 2.31 um and an upright at x = 3.12 um; the upper arm runs on to a poly
  contact on M4's gate, which is MPC's, at (4.44, 1.89). M4's and M5's gates join in GatPoly at y = 0.87 to
  1.00 um. N1's wiring is 1.84 fF (extracted).
- NQ: M3's two NQ columns join on Metal1 at y = 1.35 um; Metal2 at y = 1.35 um, x = 3.68 to 8.595 um, reaches a
  poly contact on a stub of I3's gate at (3.825, 1.35) and one at (8.45, 1.35) on the GatPoly from M6's gate to
  I2's gate.
- X: Metal1 from M1's source up to a poly contact at (7.175, 1.50); GatPoly at y = 1.35 to 1.48 um over the PU
  column and down into M2's gate; one GatPoly bridge from M2's gate to M3's at y = 0.87 to 1.00 um. X's wiring is
  0.90 fF (extracted): 0.41 fF to VSS, 0.20 to VDDC, 0.15 to PU, 0.08 to NQ and 0.06 to the rest.
- Y: Metal2 at y = 0.65 um from the column between M4 and M5 (x = 4.335) to M6's source (x = 8.195).
- PU: MPC's drain at x = 4.845 um, Metal1 down to y = 1.89 um and across to M2's drain at x = 6.665 um.
- EN: I0's output strip at x = 1.785 um; a poly contact at (1.925, 1.10), GatPoly at y = 1.10 um to TG1's NMOS
  gate and the jog at y = 1.42 um to TG2's PMOS gate.
- ENB: the NAND's drains (x = 0.255 and 0.765) join on Metal1 at y = 1.76 um, which ends on a poly contact on
  I0's gate at (1.445, 1.76); Metal2 at y = 1.76 um carries ENB to the transmission gates' crossing, with poly
  contacts at (2.945, 1.02) and (2.665, 1.82).
- GATE and SLEEP_B: poly contacts on the NAND's gates at (0.595, 1.10) and (1.075, 1.10).
- VDDC: a Via1 at y = 2.73 um on the PMOS sources at x = 0.255, 1.275, 3.825 and 4.335 um, and on the shared
  drain of M1 and M6 at x = 7.685 um, whose Metal1 rises from y = 0.52 um through the empty PMOS row; M1's gate
  is a poly contact at (7.545, 1.02) on that column. I2's PMOS source is the one device on the VDD rail.

Labels in the top cell, so that benches can probe the nets under a layout fault:

| label | layer | place (um) |
|---|---|---|
| N1 | Metal2 | (3.12, 1.50) |
| NQ | Metal1 | (4.845, 1.00) |
| N2 | Metal1 | (3.315, 1.89) |
| X | Metal1 | (7.175, 1.00) |
| Y | Metal1 | (4.335, 0.45) |
| EN | Metal1 | (1.785, 1.89) |
| ENB | Metal1 | (0.255, 1.00) |
| PU | Metal1 | (6.665, 1.20) |

# Benches

## 1. Function

This folder holds the ngspice decks of the specification's benches. signoff runs each deck as a [[bench]] of
signoff/mosretainlatch.toml on the extracted netlists, with the kit's models at each corner, and judges the
figures that the deck prints as `name = number`. signoff supplies the models, the temperature, `vdd` and the
cells, and it writes `set num_threads=1` into the start-up file of each run. The `.param vdd=1.2` of a deck is
only the default for running it with ngspice alone, because signoff sets `vdd` after it.

The benches and the rows of signoff/mosretainlatch.limits.toml that they serve are listed below.

| bench | deck | cells | rows | state |
|---|---|---|---|---|
| hold | hold.sp | mrl_latref_1, mrl_latst_1, mrl_latvbst_1, mrl_rlatvbst_1 | hold_ref, hold_st, hold_vbst, hold_ret, static_vbst | built |
| bootstrap | bootstrap.sp | mrl_latvbst_1 | bootstrap_vbst, swing_vbst | built |
| retention | retention.sp | mrl_rlatvbst_1, mrl_hdrsw_1 | retention_kept, retention_current | built |
| header | header.sp | mrl_hdrsw_1 | header_rated, header_drop, header_off_leak, header_wake | built |
| stress | | mrl_latvbst_1, mrl_rlatvbst_1 | stress_vbst, stress_ret | not built |
| qcrit | | mrl_latref_1, mrl_latst_1, mrl_latvbst_1 | qcrit_st_over_ref, qcrit_vbst_over_ref, qcrit_vbst_over_ref_paper | not built |
| mc | | mrl_latst_1, mrl_latvbst_1 | mc_spread_st, mc_spread_vbst, mc_sigma_ratio_paper | not built |

## 2. Figures

Each figure that a built deck prints is given in the table below, with the row that binds it. The limit of
each row is in the locked signoff/mosretainlatch.limits.toml. A figure with no row is printed for the log.

| bench | figure | meaning | unit | row |
|---|---|---|---|---|
| hold | ref_ok | 1 when both instances of mrl_latref_1 hold, with Q within 10% of its rail, else 0 | | hold_ref |
| hold | ref_static_na_1 | current from VDD and VDDC into the instance of mrl_latref_1 that stores 1 | nA | |
| hold | ref_static_na_0 | the same for the instance that stores 0 | nA | |
| hold | st_ok, st_static_na_1, st_static_na_0 | the same three figures for mrl_latst_1 | | hold_st (st_ok) |
| hold | vbst_ok, vbst_static_na_1, vbst_static_na_0 | the same three figures for mrl_latvbst_1 | | hold_vbst (vbst_ok) |
| hold | vbst_static_na | the greater of vbst_static_na_1 and vbst_static_na_0 | nA | static_vbst |
| hold | ret_ok, ret_static_na_1, ret_static_na_0 | the same three figures for mrl_rlatvbst_1, with SLEEP_B = 1 | | hold_ret (ret_ok) |
| bootstrap | vbst_x_boost_mv | X at its peak after D falls, less X just before D falls | mV | bootstrap_vbst |
| bootstrap | vbst_x_start_mv | X just before D falls | mV | |
| bootstrap | vbst_nq_end_mv | NQ at the end of the window | mV | |
| retention | kept | 1 when cases k1 and k0 read back their values and the VDD of each stayed below 50 mV from 20 to 1009 ns, else 0 | | retention_kept |
| retention | kept_gate_float | the same for cases f1 and f0 | | |
| retention | overwritten | 1 when cases w1 and w0 read back the other value, else 0 | | |
| retention | vdd_off_max_mv | the highest VDD of k1 and k0 from 20 to 1009 ns | mV | |
| retention | vddc_na | the mean VDDC current of the latch from 900 to 1000 ns, the greater of k1 and k0 | nA | retention_current |
| retention | vddc_na_1, vddc_na_0 | the same for each kept value | nA | |
| retention | vdd_back_pct | VDD of k1 at 1040 ns, as a share of VDDC | % | |
| header | rated_ma | load current of the on copy, which is the rated current of the header | mA | header_rated |
| header | drop_pct | VDDC minus VDD at the rated current, as a share of VDDC | % | header_drop |
| header | off_leak_na | current from VDDC with SLEEP = 1 and VDD at 0 V | nA | header_off_leak |
| header | wake_ns | SLEEP falling at 50% to VDD at 95% of VDDC, with cdom on VDD | ns | header_wake |
| header | wake_vdd_end_pct | VDD at the end of the wake window, as a share of VDDC | % | |

The row swing_vbst reads `bootstrap.vbst_nq_end_pct`, which the bootstrap deck does not print yet, so the row
stands in signoff/pending.

## 3. Operation

### 3.1 Hold

Each latch is placed twice in latch mode (GATE = 0). One instance stores 1 and the other stores 0, and D sits
at the rail opposite the stored value, so a latch whose loop cannot hold its state flips to the value that D
would write. Every instance has its own VDD and VDDC sources, so that its current is its own. VDDC is tied to
`vdd`, because the bench has no power gating.

Each state is a DC operating point found from a guess of N1, NQ and N2 only. ngspice releases a `.nodeset`
and solves again, so a state that is no DC solution is left. A metastable point, with N1 and NQ both near
mid-supply, is also a DC solution. A guess of X and Y at VDD for the stored 0 of mrl_latvbst_1 led the
operating point there on the schematic, with N1 and NQ near 0.54 V at ss. Q is then not within 10% of a rail
and the figure is 0. The bench can therefore fail a latch that holds, but it never passes one whose state is
no DC solution.

The worse stored state of mrl_latvbst_1 is the one with NQ low (stored 1), where M4 and M5 fight M2.

### 3.2 Bootstrap

mrl_latvbst_1 is transparent (GATE = 1) and starts from the DC operating point with D = 1, in which N1 is high,
NQ is low and X is charged through M1. D falls at 1 ns in 50 ps, N1 falls and M2 pulls NQ up. M3, with its
gate on X and its source and drain on NQ, lifts X above the level that M1 left. Q carries 5 fF.

X before the rise is read at 1 ns, and the peak is the greatest X in the 10 ns that follow. This window holds
the rise of NQ at ss, which takes about 2 ns on the schematic. The figure is printed only when NQ passes VDD/2
rising within the window. Otherwise the run has no figure and signoff counts the row as failed. With M3 cut
from X, only the gate coupling of M2 lifts X.

### 3.3 Retention

The bench runs the sequence of "mosretainlatch: architecture", section 2, under the rule of case 1 of the
second review in "mosretainlatch: design review of the plan". Each case has its own header, VDD domain
(10 fF), bench switch and VDDC source for the latch, so that the VDDC current is that of the latch alone.
The sequence is given in the table below.

| time (ns) | event |
|---|---|
| 0 | GATE = 1, SLEEP_B = 1 and SLEEP = 0, and the latch takes D, the value to keep |
| 2 | GATE falls |
| 4 | D moves to the other value and stays there to the end |
| 5 | SLEEP_B falls |
| 7 | SLEEP rises and the header turns VDD off |
| 9 | the bench switch (100 ohm) closes and pulls VDD to VSS |
| 1009 | the bench switch opens |
| 1010 | SLEEP falls and the header turns VDD on |
| 1030 | SLEEP_B rises while GATE stays 0 |
| 1040 | Q is read, and must be within 10% of the rail of the expected value |

VDD must stay below 50 mV from 20 to 1009 ns, whatever Q reads. A latch whose keeper is wired to VDD by
mistake loses its state here, as it would in a block where other cells discharge VDD.

The bench holds three pairs of cases, one case for kept 1 (D = 1 at first) and one for kept 0, as listed
below.

| cases | difference from the sequence | figure |
|---|---|---|
| k1, k0 | none | kept |
| f1, f0 | GATE floats from 7 to 1010 ns. A switch cuts it from its source and 1 GOhm pulls it to VDDC, the level that would open TG1 but for SLEEP_B. The value must be kept. | kept_gate_float |
| w1, w0 | GATE rises to 1 at 1020 ns, before SLEEP_B. The latch must take D (the other value) when SLEEP_B rises, as the rules of cells/mrl_rlatvbst_1/README.md require. | overwritten |

vddc_na is read 0.9 us into the sleep, when the kept-0 state is still settling, so it reads above the DC state
(cells/mrl_rlatvbst_1/README.md). A read-back that ngspice cannot measure leaves kept unprinted and the run
void.

### 3.4 Header

The bench holds three copies of mrl_hdrsw_1, each with its own VDDC source and VDD node, as listed below. The
rated current (0.35 mA) and the domain capacitance (1 pF) are the figures stated in
cells/mrl_hdrsw_1/README.md.

| copy | SLEEP | VDD | analysis | figures |
|---|---|---|---|---|
| on | 0 | loaded by the rated current to VSS | DC operating point | rated_ma, drop_pct |
| off | VDDC | held at 0 V by a source | DC operating point | off_leak_na |
| wake | falls at 2 ns in 50 ps | starts at 0 V on cdom, held there by a switch until 1 ns | transient | wake_ns, wake_vdd_end_pct |

## 4. Tests

tests/benches.test runs the hold, bootstrap and retention decks on behavioural stand-ins for the cells
(tests/cases/benches), whose formulas set the expected value of each figure. The test writes the keys of each
stand-in into a copy of it, with the defaults given below.

| stand-in | key | meaning | default |
|---|---|---|---|
| latch_stub.spice | Q1, Q0 | Q as a share of VDD in the instance that stores 1 and in the one that stores 0 | 1.0, 0.0 |
| latch_stub.spice | I1, I0 | current from VDD to VSS in each instance, in nA | 1, 1 |
| boost_stub.spice | NQF | NQ = NQF (VDD - D), so NQ stays at 0 when NQF = 0 | |
| boost_stub.spice | X0, K | X = X0 + K NQ, in volts | |
| retention_stub.spice | LOSE | 1 for a keeper on VDD, whose state falls to 0 while VDD is below half of VDDC | 0 |
| retention_stub.spice | QON | 0 for a Q that never comes back | 1 |
| retention_stub.spice | IA, IB | VDDC current IA + IB S / VDDC, in nA, with S the stored level | 1, 2 |
| retention_stub.spice | RON, STUCK | header resistance in ohm while SLEEP is low, and 1 for a header stuck on (1 ohm) | 10, 0 |

The cases of tests/benches.test are listed below.

| test | stand-in | expected |
|---|---|---|
| benches-1 | every latch holds at its rails | ref_ok, st_ok, vbst_ok and ret_ok are 1 |
| benches-2, 3, 6a | Q 0.1% of VDD either side of 90% and 10% of VDD | the ok figure is 0 past the limit and 1 inside it |
| benches-4 | Q of mrl_latref_1 0.1% of VDD past either limit | ref_ok is 0 |
| benches-5 | currents of 300 nA and 100 nA, in both orders | vbst_static_na is 300 nA |
| benches-6 | a latch missing from the netlist | the run fails |
| benches-7 | X = 0.9 V + 0.5 NQ | vbst_x_boost_mv is 600, vbst_x_start_mv is 900 and vbst_nq_end_mv is 1200 |
| benches-8 | X that falls as NQ rises | vbst_x_boost_mv is 0 |
| benches-9, 10 | NQ that never rises, or rises only to 40% of VDD | no figure, and the run fails |
| benches-11 | no cell | the run fails |
| benches-12 | a keeper on VDDC | kept, kept_gate_float and overwritten are 1 |
| benches-13 | VDDC currents of either order | vddc_na is the greater |
| benches-14 | a keeper that loses its state while VDD is low | kept is 0 |
| benches-15 | a header stuck on | kept is 0 and vdd_off_max_mv is above 50 |
| benches-16 | a Q that never comes back | kept and overwritten are 0 |
| benches-17 | no header | the run fails |

tests/retention.test runs the retention bench through `signoff sim` at tt on the schematics of copies of the
project, each patched by a file of tests/cases/retention. Its cases are listed below.

| test | patch | expected |
|---|---|---|
| retention-1 | keeper_on_vdd.patch, the keeper wired to VDD | kept = 0 |
| retention-2 | vdd_floor_60mv.patch, VDD held at 60 mV while both values read back | kept = 0 |
| retention-3 | vdd_floor_40mv.patch, VDD held at 40 mV | kept = 1 |
| retention-4 | readback_missing.patch, a run that ends before the read-backs | no kept figure, and signoff sim fails |

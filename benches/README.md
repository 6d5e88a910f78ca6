# Benches

## 1. Function

This folder holds the ngspice decks of the specification's benches. signoff runs each deck as a [[bench]] of
signoff/mosretainlatch.toml on the extracted netlists, with the kit's models at each corner, and judges the
figures that the deck prints as `name = number`. signoff supplies the models, the temperature, `vdd` and the
cells, and it writes `set num_threads=1` into the start-up file of each run. The `.param vdd=1.2` of a deck is
only the default for running it with ngspice alone, because signoff sets `vdd` after it. The stress bench also
has a post script (stress.py), which signoff runs in the project's root after each run of the deck, with
`$SIGNOFF_DIR` set to the run folder.

The benches and the rows of signoff/mosretainlatch.limits.toml that they serve are listed below.

| bench | deck | cells | rows | state |
|---|---|---|---|---|
| hold | hold.sp | mrl_latref_1, mrl_latst_1, mrl_latvbst_1, mrl_rlatvbst_1 | hold_ref, hold_st, hold_vbst, hold_ret, static_vbst | built |
| bootstrap | bootstrap.sp | mrl_latvbst_1 | bootstrap_vbst, swing_vbst, bootstrap_floor | built |
| retention | retention.sp | mrl_rlatvbst_1, mrl_hdrsw_1 | retention_kept, retention_current | built |
| header | header.sp | mrl_hdrsw_1 | header_rated, header_drop, header_off_leak, header_wake | built |
| stress | stress.sp, stress.py | mrl_latvbst_1, mrl_rlatvbst_1 | stress_vbst, stress_ret | built |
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
| bootstrap | vbst_x_boost_mv | X at its peak after NQ passes 10% of VDD, less X at that moment | mV | bootstrap_vbst, bootstrap_floor |
| bootstrap | vbst_x_peak_mv | X at that peak | mV | |
| bootstrap | vbst_x_start_mv | X just before D falls | mV | |
| bootstrap | vbst_nq_end_mv | NQ at the end of the window | mV | |
| bootstrap | vbst_nq_end_pct | NQ at the end of the window, as a share of VDD | % | swing_vbst |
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
| stress | vbst_max_v | the largest voltage between two terminals of any device of any instance of mrl_latvbst_1, over the whole transient | V | stress_vbst |
| stress | ret_max_v | the same for mrl_rlatvbst_1 | V | stress_ret |
| stress | vbst_rating_pct, ret_rating_pct | the largest such voltage as a share of the rating of its terminal pair | % | |
| stress | seq_ok | 1 when every instance starts and ends in the state of its sequence, with Q within 10% of its rail, else 0 | | |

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
NQ is low and X sits where the diodes M1A to M1C and the bleeder MS leave it. D falls at 1 ns in 50 ps, N1 falls
and MPQ pulls NQ up. M3, with its gate on X and its source and drain on NQ, lifts X as NQ rises. Q carries 5 fF.

The rise of X is read from the moment NQ passes 10% of VDD rising, after 1 ns. vbst_x_boost_mv is the greatest
X from that moment to the end of the window, less X at that moment, and vbst_x_peak_mv is that greatest X. The
rise is not read from D's edge because a pull-up that steps up before NQ moves (PU, through MPC) couples into X
through the gate of M2, and that step is no bootstrap. On the cell within the device rating X rises 497.5 mV at
tt and 357.7 mV at ss, so bootstrap_vbst stays open. The project's row bootstrap_floor (at least 300 mV, in
signoff/mosretainlatch.toml) holds the rise instead. With M3 cut from X (the fault m3_cut_from_x), the gate
coupling of M2 alone gives 323.9 mV at tt and 248.1 mV at ss, so bootstrap_floor fails at ss (signoff run, faults
check, extracted netlist, the CI run of commit 45571fe).

The window ends at 11 ns, which holds the rise of NQ at ss with room to spare. The boost and the peak
are printed only when NQ passes VDD/2 rising within the window. Otherwise the run has no figure and signoff
counts the row as failed. vbst_nq_end_pct is NQ at 11 ns as a share of the supply, for the row swing_vbst. X
just before D falls is printed as vbst_x_start_mv for the log.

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

### 3.5 Stress

Each VB-ST latch is placed once for each of the sequences listed below, and all instances run in one transient
of 16 ns with the largest step fixed at 10 ps. Every supply, VDDC included, is at `vdd`, which the rows set to
1.32 V. Q carries 5 fF. Stored 1 means N1 high, NQ low and Q = 1. Every edge takes 50 ps.

| sequence | D | GATE | SLEEP_B | state at 0 s | event |
|---|---|---|---|---|---|
| d_fall | falls at 1 ns | 1 | 1 | 1 | NQ rises and X is bootstrapped |
| d_pulse | rises at 1 ns, falls at 6 ns | 1 | 1 | 0 | NQ falls, then rises again |
| gate_rise_1 | 0 | rises at 1 ns | 1 | 1, held | the latch takes 0 and NQ rises |
| gate_rise_0 | 1 | rises at 1 ns | 1 | 0, held | the latch takes 1 and NQ falls |
| gate_fall_1 | 1 | falls at 1 ns | 1 | 1 | the latch holds 1 |
| gate_fall_0 | 0 | falls at 1 ns | 1 | 0 | the latch holds 0 |
| sleep_rise_1 | 0 | 1 | rises at 1 ns | 1, held | the latch takes 0 and NQ rises |
| sleep_rise_0 | 1 | 1 | rises at 1 ns | 0, held | the latch takes 1 and NQ falls |
| sleep_fall_1 | 1 | 1 | falls at 1 ns | 1 | the latch holds 1 |
| sleep_fall_0 | 0 | 1 | falls at 1 ns | 0 | the latch holds 0 |

The first six sequences run on both cells (instances Xvbst_NAME and Xret_NAME), with SLEEP_B only on
mrl_rlatvbst_1. The last four run on mrl_rlatvbst_1 alone.

Each instance starts from the DC operating point of its state, which the sources set by their values at 0 s. Every
instance has a `.nodeset` of N1, NQ and N2, also where D sets the state. With guesses on the held instances
alone, op fell back to gmin stepping, which drops the guesses, and a held 0 came out as 1 (signoff sim, schematic,
tt, 1.32 V, 25 C). seq_ok checks Q at 0 s and at the end of every sequence. The deck writes all node voltages to
stress.raw (ASCII) in the run folder only when seq_ok is 1, so that a wrong start fails the run.

On the VB-ST cells within the device rating, every worst pair falls within 0.2 ns of an edge. As N1 falls, the
channels of M4 and M5 leave their charge on Y, which dips about 0.2 V below VSS, so M6 sees VDD plus that dip.
As N1 rises, MPC turns off and its gate lifts PU above the supply by about 0.2 V. X peaks below both. The same
deck run to 60 ns gives the same figures (ss, 1.32 V, 25 C, extracted cells, the deck run alone), so the window
of 16 ns leaves nothing out.

stress.py reads the subckt of each cell from cells.spice in the run folder, and takes as devices the lines whose
model is sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos, with nodes d, g, s and b. It maps the ports to
each instance's nodes from the instance lines of run.sp. For every instance, device and terminal pair (VGS, VGD,
VGB, VDS, VDB, VSB), it takes the largest magnitude of the difference over the transient. vbst_max_v and
ret_max_v are the greatest of these over the instances of each cell. The rows hold every pair to 1.6 V, whatever
the model. The ratings that rating_pct uses are listed below.

| model | VGS, VGD, VGB | VDS, VDB, VSB |
|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos | 1.6 V | 1.6 V |
| sg13_hv_nmos, sg13_hv_pmos | 3.0 V | 1.6 V |

stress.py writes stress_worst.txt in the run folder. It holds the worst pair of each cell, then the worst pair of
each instance, each with its device, model, pair, voltage, rating, time and nodes. Devices of the extracted
netlists carry Magic's numbers (X0, X1), so the nodes name the device.

stress.py exits with 1 and a message that names the cell when a subckt is missing from cells.spice, has no
device line, has a line that cannot be read or calls another subckt, when a node has no waveform, and when
stress.raw is missing or cannot be read. It then prints no figure.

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
| benches-7 | X = 0.9 V + 0.5 NQ, so the rise is 0.9 K VDD | vbst_x_boost_mv is 540, vbst_x_peak_mv 1500, vbst_x_start_mv 900, vbst_nq_end_mv 1200 and vbst_nq_end_pct 100 |
| benches-7a | the same X, with NQ ending at 0.94 VDD | vbst_x_boost_mv is 504.0 (to 0.1 mV) and vbst_x_peak_mv 1464 |
| benches-8 | X that falls as NQ rises | vbst_x_boost_mv is 0 and vbst_x_peak_mv is X at 10% of NQ's rise, 840 |
| benches-9, 10 | NQ that never rises, or rises only to 40% of VDD | no boost or peak, and the run fails |
| benches-11 | no cell | the run fails |
| benches-11a | NQ ending at 0.94 VDD and at 0.96 VDD | vbst_nq_end_pct is 94 and 96 |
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

tests/stress.test runs stress.py on the files of tests/cases/stress. cells.spice holds a small mrl_latvbst_1 (M2
and MP5, lv) and a small mrl_rlatvbst_1 (M2 as sg13_hv_nmos, and MPC), and run.sp places the first twice (Xa,
Xb) and the second once (Xc). The test writes stress.raw with three points (0, 1 and 2 ns), every node at 0 V
unless the case sets it. Its cases are listed below.

| test | case | expected |
|---|---|---|
| stress-1 | X of Xa at 1.61 V, X of Xc at 1.59 V | vbst_max_v is 1.61 and ret_max_v 1.59, with M2, VGS and the time in stress_worst.txt |
| stress-2 | the same | vbst_rating_pct is 100.625, and ret_rating_pct is 53 (1.59 V on a gate pair rated 3.0 V) |
| stress-3 | the greater voltage on MP5, then on M2 | 1.5 V on the device that holds it |
| stress-4 | the greater voltage on Xb, then on Xa | 1.4 V on the instance that holds it |
| stress-5 | the greater voltage on VGS, then on VSB of M2 | 1.5 V on that pair |
| stress-6 | X of Xc at 1.2 V and -1.5 V, in both orders, and at 1.5 V and -1.2 V | 1.5 V at the time of that point |
| stress-7 | no cells.spice | the script fails and names both cells |
| stress-8, 9 | a device line cut short, and a MOS with three nodes | the script fails and names the cell |
| stress-10, 11 | mrl_rlatvbst_1 missing, and mrl_latvbst_1 with no device line | the script fails and names the cell |
| stress-12 | a line in mrl_latvbst_1 that calls another subckt | the script fails and names the cell |
| stress-13 to 16 | stress.raw missing, cut short, with a word among its values, or with no header | the script fails and names both cells |
| stress-17 | no waveform for PU of Xc | the script fails and names mrl_rlatvbst_1 |
| stress-18 | the bootstrap and stress benches through `signoff sim` at tt, 1.32 V and 25 C on the schematics | seq_ok is 1, vbst_max_v is at least vbst_x_peak_mv / 1000, and ret_max_v is above 1.32 V |

# Study decks

The study decks size the latches and the VB-ST stage. They run on the extracted netlists, and their figures
go into the cells' datasheets. CI does not run them. `make study` runs the latch, vbst and ret studies, and
`tclsh study/run.tcl STUDY [CELL...]` runs one. The stage study runs as
`tclsh study/run.tcl stage mrl_latvbst_1 mrl_rlatvbst_1`.

## 1. Runner

`study/run.tcl` runs every deck of a study at each corner with one ngspice thread a run, and prints each
figure as `corner deck name = value`. Its behaviour is given below.

| item | behaviour |
|---|---|
| study | a folder under study/, or a path to one, holding *.sp decks |
| corners | tt (mos_tt, 25 C, 1.2 V) and ss (mos_ss, 125 C, 1.08 V), unless the study's folder holds a file `corners` |
| decks | each includes corner.inc (LV and HV models of the corner's section, temperature, vdd) and CELL.spice, copied from build/extracted |
| run folder | build/study/NAME/CORNER, where NAME is the name of the study folder. Each run deletes build/study/NAME first |
| figures.txt | build/study/NAME/figures.txt, with the command, the commit, a line for each corner and every figure printed |
| prepare.tcl | optional, run as `tclsh prepare.tcl CORNER` in each corner's folder after the netlists are copied and before the first deck |
| report.tcl | optional, run as `tclsh report.tcl` in build/study/NAME after the last corner |
| failure | a missing deck, netlist or ngspice, an ngspice error, a failed measure, a garbled corners file, a corner whose decks match no deck, or a failed prepare.tcl or report.tcl |

A corners file has one corner a line, with its name, model section, temperature, supply and the decks that
run there. The decks are globs joined by commas, and `*` runs them all. Lines starting with `#` are
comments.

## 2. Studies

The decks of each study and the figures they print are listed below.

| study | deck | figures |
|---|---|---|
| latch | tran.sp | tdq_rise, tdq_fall, tgq_fall, tgq_rise (50% of vdd, 50 ps ramps, 5 fF on Q), q_hold1_min, q_hold0_max, and the supply currents at 23.9 and 37.9 ns |
| latch | vm.sp | vm_i1, vm_i1_fall, d_at_q_half and d_at_q_half_fall, with D ramped from 0 to VDD in 1 us and back |
| vbst | m2.sp | V_P_istat_na (VDD current at 0.9 ns, nA), V_P_boost_mv, V_P_start_mv (X at D's edge), V_P_peak_mv (X's peak after NQ passes 10% of VDD), V_P_tnq_ps and V_P_tq_ps for the variants nq, y and cut at six M2 points, of which w015_l050 is the cell as drawn |
| ret | cut.sp | cut_vddc_na_1, cut_vddc_na_0, nocut_vddc_na_1 and nocut_vddc_na_0, the retained VDDC current with VDD swept to 0 V (nA) |
| ret | rise.sp | the tnq_ps, tq_ps and boost_mv of the cut_ and nocut_ variants |
| stage | window.sp | V_x_start_mv, V_x_peak_mv, V_x_rise_mv, V_tnq_ps, V_tq_ps and V_nq_end_pct for each stage variant V (section 4) |
| stage | static.sp | V_static_na_1 and V_static_na_0 |
| stage | qcrit.sp | V_qcrit_fc |

Every boost and X rise is read as the bootstrap bench reads it, from the moment NQ crosses 10% of VDD rising
to X's peak after it.

## 3. Variants

The prepare steps write their variants with study/variants.tcl, which changes only device lines of the
extracted netlist and keeps its wiring capacitance. A device is found by its model and size (within 1 nm), by
its nets, or by both, and exactly one line must match. A device drawn in fingers, such as MS in
mrl_rlatvbst_1 (two of 0.60 um), is found by its model, L and nets, and the widths of its fingers must add up
to its W. Nets are given as drain, gate and source, `*` matches
any net, and drain and source match either way round, because the extraction may swap them. The edits are
listed in the following table.

| edit | value | effect |
|---|---|---|
| drop | none | the device line is left out |
| terminals | D G S | drain, gate and source are replaced |
| net | FROM TO | a drain or source on FROM moves to TO |
| model | name | the model is replaced |
| size | W L | W and L are replaced, while the diffusion areas and perimeters stay as drawn |
| added line | a device line | the line goes in before .ends |

A net that a dropped device leaves with wiring capacitance alone gets 1 TOhm to VSS, because ngspice finds
no DC solution for a node held by capacitors alone. A missing or garbled netlist, and a device that matches no
line or two, fail the prepare step with the cell's name.

The vbst and ret variants are given below. M2 is the NMOS of 0.15/0.50 um with its gate on X, and M3 the one
of 0.30/0.50 um. In the vbst variants M2 takes the parameters w2 and l2.

| variant | change |
|---|---|
| vbst_nq | none: M3's gate on X and its source and drain on NQ, as drawn |
| vbst_y | M3's source and drain on Y |
| vbst_cut | M3's gate on NQ |
| ret_cut | none: M2's drain on PU, which MPC (gate N1) feeds from VDDC, as drawn |
| ret_nocut | M2's drain on VDDC, which leaves MPC driving PU alone |

Since mrl_latvbst_1 carries MPC and MPQ, two parts of the vbst study no longer mean what they did. MPC cuts
M2's path while NQ is low, so istat reads the leakage of the cell at every M2 point rather than the fight of
M4 and M5 against M2. MPQ carries NQ's rise from VDD, so tnq and tq change little with M3's plate or M2's
size. The boost still tells both. In the ret study, nocut still shows the retained current that MPC removes,
and rise.sp shows what M2's path adds to NQ's rise beside MPQ.

## 4. Stage study

The stage study compares the library's VB-ST stage with the designs it replaced, in both VB-ST cells. Its
prepare step writes five variants of each cell from the extracted netlist, named lat_V for mrl_latvbst_1 and
ret_V for mrl_rlatvbst_1. The stage supply is VDD in mrl_latvbst_1 and VDDC in mrl_rlatvbst_1. The
variants are listed in the following table.

| variant | stage |
|---|---|
| library | the cell as drawn: M1A to M1C (three LV diodes of 0.15/0.13), MS (1.20/0.13, off), M2 0.15/0.50 on PU, M3 0.30/0.50, MPC 0.72/0.13 from the stage supply to PU and MPQ 0.50/0.13 from the stage supply to NQ, both gated by N1 |
| paper | the paper's stage: M1A enlarged to 0.50/0.13 with its source on X, M1B, M1C and MS dropped, M2's drain on the stage supply, MPC and MPQ dropped, M3 0.50/0.50 |
| mpc | paper with MPC kept and M2's drain on PU |
| hv_m1 | mpc with M1 an sg13_hv_nmos of 0.30/1.00 |
| restorer | M1 an sg13_hv_nmos of 0.40/1.05, MS 0.60/0.13 (each finger halved), M3 0.25/0.45, M2 0.35/0.13, MPC, no MPQ, and a restorer LV PMOS of 0.30/0.30 from the stage supply to NQ, gate N2 |

The paper variant of mrl_latvbst_1 is that cell as first drawn, and the mpc variant of mrl_rlatvbst_1 is the
stage as first drawn there. Every variant keeps the layout's wiring capacitance, including that of nets whose
devices it drops, and the new restorer line has no wiring of its own.

The study runs at the points of study/stage/corners, given below. The critical charge runs only at the
first.

| point | models | supply (V) | temperature (C) |
|---|---|---|---|
| tt_1v20_25 | mos_tt | 1.20 | 25 |
| tt_1v20_125 | mos_tt | 1.20 | 125 |
| tt_1v32_25 | mos_tt | 1.32 | 25 |
| tt_1v32_125 | mos_tt | 1.32 | 125 |
| ss_1v08_125 | mos_ss | 1.08 | 125 |
| ss_1v32_25 | mos_ss | 1.32 | 25 |
| ss_1v32_125 | mos_ss | 1.32 | 125 |
| ss_1v08_25 | mos_ss | 1.08 | 25 |
| ss_1v08_m40 | mos_ss | 1.08 | -40 |
| ff_1v32_m40 | mos_ff | 1.32 | -40 |

Each deck holds one instance of every variant, with GATE = 1 and SLEEP_B = 1 unless given otherwise. The
figures are defined in the following table.

| figure | definition |
|---|---|
| x_start_mv | X in the DC state with D = 1 (NQ low) |
| x_peak_mv | X's highest value from D's edge to 10 ns after it. D falls at 1 ns in 50 ps, with 5 fF on Q |
| x_rise_mv | X's highest value after NQ crosses 10% of VDD rising, less X at that crossing |
| tnq_ps | D falling to NQ rising, 50% to 50% |
| tq_ps | D falling to Q falling, 50% to 50% |
| nq_end_pct | NQ 10 ns after D's edge, as a share of VDD |
| static_na_1, static_na_0 | the current of VDD and VDDC together in the DC state with D = 1 (NQ low) and D = 0 (NQ high), one supply source per instance |
| qcrit_fc | the least charge that flips the latch, with GATE = 0, D = 1 and NQ high, struck by a double-exponential current from NQ to VSS (5 ps rise and 50 ps fall constants) and judged by Q 5 ns after the start, to within 0.2% |

A crossing that does not come within the window is printed as none, because a variant that does not write is
a result of the study.

The report step writes build/study/stage/window.md, the window table, from figures.txt. It judges each
variant on three rows, as follows.

| row | holds if |
|---|---|
| rating | X's peak is at most 1600 mV at 1.32 V at tt and ss, 25 C and 125 C (the row stress_vbst) |
| bootstrap | X rises at least 500 mV at tt 1.2 V 25 C and at ss 1.08 V 125 C, with less than 1000 nA in either stored state there |
| write | NQ reaches 95% of VDD within 10 ns at every point, ff and ss at -40 C included |

The ff point is shown beside the others and does not enter the rating.

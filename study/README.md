# Study decks

The study decks size the latches and the VB-ST stage. They run on the extracted netlists at tt and ss, and
their figures go into the cells' datasheets. CI does not run them. `make study` runs every study, and
`tclsh study/run.tcl STUDY [CELL...]` runs one.

## 1. Runner

`study/run.tcl` runs every deck of a study at tt and ss with one ngspice thread a run, and prints each figure
as `corner deck name = value`. Its behaviour is given below.

| item | behaviour |
|---|---|
| study | a folder under study/, or a path to one, holding *.sp decks |
| decks | each includes corner.inc (models, temperature, vdd) and CELL.spice, copied from build/extracted |
| run folder | build/study/NAME/CORNER, where NAME is the name of the study folder |
| prepare.tcl | optional, run as `tclsh prepare.tcl CORNER` in each corner's folder after the netlists are copied and before the first deck |
| failure | a missing deck, netlist or ngspice, an ngspice error, a failed measure, or a failed prepare.tcl |

## 2. Studies

The decks of each study and the figures they print are listed below.

| study | deck | figures |
|---|---|---|
| latch | tran.sp | tdq_rise, tdq_fall, tgq_fall, tgq_rise (50% of vdd, 50 ps ramps, 5 fF on Q), q_hold1_min, q_hold0_max, and the supply currents at 23.9 and 37.9 ns |
| latch | vm.sp | vm_i1, vm_i1_fall, d_at_q_half and d_at_q_half_fall, with D ramped from 0 to VDD in 1 us and back |
| vbst | m2.sp | V_P_istat_ua (VDD current at 0.9 ns, uA), V_P_boost_mv, V_P_tnq_ps and V_P_tq_ps for the variants nq, y and cut at six M2 points, of which w015_l050 is the cell as drawn |
| ret | cut.sp | cut_vddc_na_1, cut_vddc_na_0, nocut_vddc_na_1 and nocut_vddc_na_0, the retained VDDC current with VDD swept to 0 V (nA) |
| ret | rise.sp | the tnq_ps, tq_ps and boost_mv of the cut_ and nocut_ variants |

## 3. Variants

The prepare steps of vbst and ret write the variants below with study/variants.tcl, which changes only device
lines of the extracted netlist. M2 is the NMOS of 0.15/0.50 um and M3 the one of 0.50/0.50 um. In the vbst
variants M2 takes the parameters w2 and l2.

| variant | change |
|---|---|
| vbst_nq | none: M3's gate on X and its source and drain on NQ, as drawn |
| vbst_y | M3's source and drain on Y |
| vbst_cut | M3's gate on NQ |
| ret_cut | none: M2's drain on PU, which MPC (gate N1) feeds from VDDC, as drawn |
| ret_nocut | M2's drain on VDDC |

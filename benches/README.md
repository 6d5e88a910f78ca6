# Benches

ngspice decks of the specification's benches. signoff runs each as a [[bench]] of
signoff/mosretainlatch.toml on the extracted netlists, with the kit's models at each corner, and judges the
figures that the deck prints as "name = number". signoff writes `set num_threads=1` into the start-up file
of each run.

| bench | deck | figures | rows | state |
|---|---|---|---|---|
| hold | hold.sp | ref_ok, ref_static_na_1, ref_static_na_0 | hold_ref | built |
| hold | hold.sp | st_ok, st_static_na_1, st_static_na_0 | hold_st | built |
| hold | hold.sp | vbst_ok, vbst_static_na_1, vbst_static_na_0, vbst_static_na | hold_vbst, static_vbst | built |
| hold | hold.sp | ret_ok, ret_static_na_1, ret_static_na_0 | hold_ret | built |
| bootstrap | bootstrap.sp | vbst_x_boost_mv, vbst_x_start_mv, vbst_nq_end_mv | bootstrap_vbst | built |
| retention | retention.sp | kept, vddc_na, kept_gate_float, overwritten, vdd_off_max_mv, vddc_na_1, vddc_na_0 | retention_kept, retention_current | built |
| header | header.sp | rated_ma, drop_pct, off_leak_na, wake_ns, wake_vdd_end_pct | header_rated, header_drop, header_off_leak, header_wake | built |
| qcrit | | st_over_ref_n1, vbst_over_ref_n1 | qcrit_st_over_ref, qcrit_vbst_over_ref | not built |
| mc | | st_vcrit_sigma_mm_mv, vbst_vcrit_sigma_mm_mv, sigma_ratio_vbst_over_st | mc_spread_st, mc_spread_vbst | not built |

tests/benches.test runs the hold, bootstrap and retention decks' own arithmetic on behavioural stand-ins for
the cells (tests/cases/benches): Q 0.1% of VDD either side of 90% and 10% of VDD, the worse current in both
orders, a boost that the stand-in's formula sets at 600 mV, an NQ that never rises, a keeper that loses its
state, a header stuck on, a Q that never comes back, and a missing cell. tests/retention.test runs the
retention bench on the real schematics of patched copies (tests/cases/retention): a keeper wired to VDD
(kept = 0), VDD held at 60 mV while both values read back (kept = 0), VDD held at 40 mV (kept = 1), and a run
that ends before the read-backs (no kept figure; signoff sim fails).

## How the built benches decide

- hold: each state is a DC operating point found from a guess of N1, NQ and N2 only. A guess of an inner
  node that the state cannot hold (X and Y of mrl_latvbst_1 at VDD, schematic) led op to the metastable point, N1 and NQ
  near 0.54 V at ss; such a point prints 0. So the bench can fail a latch that holds, but not pass one whose
  state is no DC solution.
- bootstrap: X before is read when D starts to fall, from the DC state with NQ low; the peak is the greatest
  X in the 10 ns after. The figure is printed only when NQ passes VDD/2 rising in that window; otherwise the
  run has no figure and signoff counts the row as failed.
- retention (second review of the plan, case 1): the sequence of the plan's section 2, for kept 1 and kept 0,
  each on its own header and VDD domain. After SLEEP rises, a switch of the bench (100 ohm) pulls VDD to VSS
  and holds it there for the stated hold time of 1 us; it opens just before SLEEP falls. kept is 1 only when
  both values read back within 10% of their rail and VDD stayed below 50 mV from 20 to 1009 ns in both cases,
  whatever Q reads: a latch whose keeper is wired to VDD by mistake loses its state here, as it would in a
  block where other cells discharge VDD. vddc_na is the mean of the latch's own VDDC current from 900 to
  1000 ns; 0.9 us into the sleep the kept-0 state is still settling, so it reads above the DC state
  (cells/mrl_rlatvbst_1/README.md).
- header: rated_ma is the load current that the bench applies, the cell's stated rating; drop_pct, off_leak_na
  and wake_ns are measured on three copies of the header, each with its own VDDC source.

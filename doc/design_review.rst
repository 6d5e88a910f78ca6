=============================
mosretainlatch: review table
=============================

The table holds one row for each finding of "mosretainlatch: design review of the plan" (R-1 to R-11 on the
plan, R-12 to R-17 on the work after the first cells, R-18 to R-23 on the stress limit, the cut VB-ST latch
and the characteriser), for each case of the second review of the plan (cases 1 to 3) and for the retention
entry, found after the reviews. A row stays open until its part is built and its test has passed in a CI run.

1. Findings
===========

Each row below gives the finding, the case in which the design failed, its severity, the fix or the reason
for none, and the test or run that covers it with its state. Figures are those of the clean CI run of commit
7ab2aa8 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 8 30 14 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - R-1
     - A planted mismatch fault could not be caught. signoff loads the kit's mismatch sections itself, so a
       patched project model deck changes nothing that it simulates, and equal samples raise an error, which
       is no catch.
     - High, because the spread rows would go untested.
     - The Monte Carlo runs on the project's own runner and model deck. The fault mismatch_stripped is an
       own-test [[fault]] that runs the runner's 20-sample spread test.
     - Open. The runner and its model deck are not built (signoff/pending, plan:fault:mismatch_stripped).
       A unit test of the spread test with equal samples, which must fail, comes with the runner.
   * - R-2
     - M3 cut from X, in schematic and layout together, was aimed at DC checks. M3 carries no DC current,
       so hold and logic are the same with and without it.
     - High, because the paper's central device could be lost unnoticed.
     - The row bootstrap_vbst (X's rise, at least 500 mV at tt and ss, from benches/bootstrap.sp), and the
       fault entries m3_cut_from_x and m3_cut_from_x_layout. On the cell within the device rating the row
       is open, and the project's row bootstrap_floor (at least 300 mV) catches the cut instead.
     - Shown in the CI run of the rated VB-ST cells. X rises 497.5 mV at tt and 357.7 mV at ss on the
       clean cell, and 323.9 mV at tt and 248.1 mV at ss with m3_cut_from_x, which the faults check
       catches by spec:bootstrap_floor. m3_cut_from_x_layout is caught by lvs.
   * - R-3
     - The block buffered SLEEP and SLEEP_B with cells on the switched VDD. With SLEEP = 1 such a buffer
       loses its supply and the header gates turn back on.
     - High, because power gating would fail in every block.
     - DONT_BUFFER_PORTS = 1, dont_touch on SLEEP, SLEEP_B and every instance (block/config.mk), and
       block/sleep_drivers.tcl, which fails when a driver of SLEEP, SLEEP_B, a header's gate or a
       retention latch's SLEEP_B is neither a block pin nor a VDDC-powered output.
     - Shown in the CI run: `make block` prints the check's lines (2 nets, 0 problems).
       tests/sleep_drivers.test makes it fail on a VDD-powered buffer on SLEEP and on SLEEP_B, a gate
       with no driver, and a missing or garbled database.
   * - R-4
     - The switched VDD would be several nets in the routed GDS, because rows share rails in pairs and
       each pair is fed through its own headers.
     - High, because the routed LVS fails on every block of three or more rows.
     - A Metal4 VDD strap joins the VDD rail of every row pair (platform/mrl/pdn.tcl), and
       platform/mrl/check_supplies.tcl runs check_power_grid on VDDC, VSS and VDD.
     - Shown in the CI run: `make block` (PSM-0040 for VDD) and the routed check's lvs on the block of 4
       rows (262 devices match, and 298 in the CI run of the rated VB-ST cells).
   * - R-5
     - Fill placed after routing would short the VDDC band to signal wires on Metal2.
     - High, because the short would reach silicon through a filled block.
     - A Metal2 blockage over each row's VDDC band before global routing (platform/mrl/vddc_blockage.tcl),
       which also checks that every placed cell's band lies within one.
     - Shown in the CI run: the routed check's lvs and drc on the filled block. tests/platform.test passes
       all four orientations and a header, and fails a band outside the blockage.
   * - R-6
     - CI copied the built views over the committed ones before the rebuilt check, so a stale committed
       view passed.
     - Medium, because a stale view would reach users while CI stays green.
     - `make test` never runs `make views`.
     - Shown in the CI run: the fault stale_lef (mrl_tap_1's VDD rail 10 nm taller in the committed LEF) is
       caught by rebuilt. tests/flow.test (flow-2) finds no copy into lef/ in the commands of
       `make -n -B test`.
   * - R-7
     - Characterisation and the rest of CI did not fit 60 minutes on 2 cores (about 112 minutes for
       characterisation alone as first planned).
     - Medium, because CI would time out once characterisation landed.
     - A secant search on 3 x 3 constraint grids, many points a process, windows scaled to slew and load,
       and doc/budget.md with each CI step's measured time.
     - Open. Measured for the steps built so far (doc/budget.md). Characterisation and Monte Carlo are not
       built.
   * - R-8
     - A Via1 to VDDC on the track at y = 2.94 landed Metal1 0.095 um from the VDD rail, against M1.b's
       0.18 um.
     - High, because every cell with that via fails DRC.
     - VDDC centred at y = 2.73. template/README.md derives the clearance (0.265 um against 0.18 um) and
       template/check.tcl checks it.
     - Shown in the CI run: drc and abutment of mrl_tap_1, which has that via, pass. tests/template.test
       holds a case just past the limit.
   * - R-9
     - The header's size was not tied to its current.
     - Low, because an undersized header shows only as supply drop in a block.
     - The header bench (benches/header.sp) binds header_rated and header_drop at tt and ss. The strap pitch
       follows from a segment's current (platform/mrl/README.md).
     - Shown in the CI run: header_rated 0.35 mA at tt and ss, header_drop 2.69% at tt and 4.44% at ss,
       under 5%. A hand calculation from the extracted header's 138 ohm at ss gives 4.46%
       (cells/mrl_hdrsw_1/README.md).
   * - R-10
     - The wake-up sequence left GATE free while VDD was off and at the rise of SLEEP_B.
     - Medium, because a floating GATE can overwrite the retained state at wake-up.
     - GATE stays 0 from the fall of SLEEP_B until after its rise (cells/mrl_rlatvbst_1/README.md). The
       retention bench adds cases f1 and f0 (GATE floating and pulled to VDDC while VDD is off) and w1 and
       w0 (GATE = 1 at the rise of SLEEP_B).
     - Shown in the CI run's retention bench logs: kept_gate_float = 1 and overwritten = 1 at tt and ss.
       These figures bind no row.
   * - R-11
     - ngspice ran two threads with the kit's start-up file.
     - Low, because runs only share cores badly and no figure changes.
     - `set num_threads=1` in every start-up file. signoff writes it into its own runs, and study/run.tcl
       appends it for the project's decks.
     - Shown in the CI run: tests/study.test (study-2) reads it back from a run's folder.
   * - R-12
     - pdngen never inserts a single-height header (PDN-0223 at each of 18 places), so the block would
       have no header.
     - High, because the block could not be power-gated.
     - mrl_hdrsw_1 is double height on site mrl_site_2 (template/README.md).
     - Shown in the CI run: drc, lvs, lef and abutment rows_6.72um pass for the header, and pdngen inserts
       2 headers in the block's 2 row pairs (block/README.md).
   * - R-13
     - The Verilog that signoff judges would never get its delays, so the liberty check reports every arc
       with no delay in Verilog once tables exist.
     - Medium, because the liberty check fails as soon as the characteriser lands.
     - A generator writes build/verilog/CELL.v from the hand-written model and the tt Liberty. `make views`
       commits it to verilog/, with [[rebuilt]] entries for verilog/ and liberty/.
     - Open. The characteriser, whose tables give the delays, is not built. The hand-written models have
       no delay.
   * - R-14
     - The retention latch had no SLEEP_B arcs, although Q moves when SLEEP_B rises with GATE = 1.
     - Medium, because the liberty check fails for the retention latch.
     - SLEEP_B-to-Q arcs when GATE, and D's setup and hold against SLEEP_B falling.
     - Open. The characteriser is not built. The liberty check lists the SLEEP_B rise to Q arc among the
       missing ones.
   * - R-15
     - The retention keeper had no supply in the logic check, because signoff drives no port named VDDC.
     - Medium, because logic fails for a correct cell.
     - `bias = {VDDC = "vdd"}` in [library] of signoff/mosretainlatch.toml.
     - Shown in the CI run: logic passes for mrl_rlatvbst_1 at tt and ss (60 steps agree with the Verilog
       model and with the Liberty function at each corner).
   * - R-16
     - A fault that patches a layout script never reached the layout, because signoff remakes only what a
       fault's build key names.
     - High, because the layout faults would never be planted.
     - Every [[fault]] whose patch touches a layout script has `build = "make build/gds/mrl_latvbst_1.gds"`.
     - Shown in the CI run of the rated VB-ST cells: m3_cut_from_x is caught by spec:bootstrap_floor,
       m3_cut_from_x_layout and d_gate_swapped_labels by lvs, and d_gate_swapped by logic.
   * - R-17
     - The block flow could remove buffers or resize inverters, so the routed check would miss a row cell.
     - Medium, because the routed check fails without a design fault.
     - Placement not timing-driven, dont_touch on every instance, no repair after global routing, and the
       resize and CTS stages pass the placement on unchanged (block/config.mk, block/flow.sh).
     - Shown in the CI run: the routed check finds every built row cell used as now drawn.
   * - R-18
     - With MPC, PU rises before NQ moves and couples 130 to 165 mV into X, so a cell with M3 cut from X
       passes 500 mV when X's rise is read from D's edge.
     - High, because the central fault would go uncaught after the redesign.
     - The bootstrap bench reads X's rise from the moment NQ crosses 10% of VDD rising.
     - Shown in the CI run of the rated VB-ST cells: the bench reads from NQ's 10% crossing
       (benches/bootstrap.sp), and the cut cell falls to 248.1 mV at ss against 357.7 mV clean.
   * - R-19
     - A VB-ST delay table made at one history misses the arcs check at another, by 10% at 5 fF and 29% at
       300 fF at ss.
     - Medium, because the arcs check fails a correct table.
     - step_ns above every 4 x delay + 5 x transition of the VB-ST cells' tables, and every table point
       made after exactly that history.
     - Open. The characteriser is not built.
   * - R-20
     - The stress rows left out the highest supply at 125 C, where X starts higher (2.204 V against
       2.121 V at 25 C on the retention latch as drawn).
     - High, because a cell that passes at 25 C can exceed the kit's rating when hot.
     - The rows stress_vbst and stress_ret bind at 1.32 V, at 25 C and 125 C, at each corner.
     - Shown in the CI run of the rated VB-ST cells: stress_vbst 1.528 V and stress_ret 1.509 V at worst
       (ss, 1.32 V, 25 C) over tt and ss at 25 C and 125 C, against 2.073 V and 2.204 V as first drawn.
   * - R-21
     - A stress sequence built inside one transient reads X's peak low, up to 0.21 V under the DC
       operating point's start.
     - Medium, because a cell over the rating can print a passing figure.
     - Every stress sequence starts from the DC operating point of its state.
     - Shown: benches/stress.sp starts every sequence from the DC operating point of its state, and
       tests/stress.test (stress-18) holds vbst_max_v to at least 99% of the bootstrap bench's X peak at tt,
       1.32 V and 25 C.
   * - R-22
     - A banner on the locked limits file fails the lock check, and the new lock's rows static_vbst,
       stress_vbst and stress_ret fail with no pending row.
     - Medium, because CI would turn red on the style repair's landing.
     - Locked files keep their bytes. The style repair copies the lock and adds pending rows for
       static_vbst, stress_vbst, stress_ret and swing_vbst, each with its figure or reason.
     - Shown in the CI run of the style repair's landing: the lock item passes and the four rows stand on
       signoff/pending.
   * - R-23
     - No sizing probed at review meets the stress rows and bootstrap_vbst together, and m3_cut_from_x,
       which fails only bootstrap_vbst, would then fail a row that the clean cell fails too.
     - High, because the faults check would lose its catch of M3 cut from X.
     - The kit's rating comes first. A study of 750 stage designs found none that meets both rows with
       under 1 uA of static current, and a stage whose swing depends on the bootstrap fails to write at ss,
       1.08 V, at 25 C and -40 C. The library's stage carries NQ's rise on MPQ, so swing_vbst cannot tell a
       cut M3 either. The project's row bootstrap_floor (X's rise at least 300 mV) catches it.
     - Shown in the CI run of the rated VB-ST cells: bootstrap_vbst open at 357.7 mV (signoff/pending),
       swing_vbst 100% at tt and ss, m3_cut_from_x caught by spec:bootstrap_floor
       (cells/mrl_latvbst_1/README.md, study).
   * - Case 1
     - The retention bench could pass with VDD never collapsing, so a keeper wired to VDD would keep both
       values.
     - High, because retention, the library's purpose, would go unchecked.
     - After SLEEP rises, a bench switch pulls VDD below 50 mV for the whole hold time, and the bench fails
       when VDD was not below 50 mV (benches/README.md, section 3.3).
     - Shown in the CI run: kept = 1 at tt and ss with VDD below 50 mV (highest 0.011 mV at tt, 0.021 mV at
       ss). tests/retention.test gives kept = 0 for a keeper wired to VDD, kept = 0 with VDD held at 60 mV
       and kept = 1 with VDD held at 40 mV, both values read back in each. tests/benches.test (benches-15)
       gives kept = 0 when VDD never falls below 50 mV.
   * - Case 2
     - GATE-to-Q push-out cannot measure a latch's setup or hold at GATE falling. A late D captured while
       the latch is open leaves GATE-to-Q unchanged, so hold reads as passed.
     - Medium, because setup and hold would carry meaningless values.
     - Setup by a search on D-to-Q push-out, hold by a stated limit of disturbance at Q, and for both the
       intended value on N1 and Q well after GATE has fallen (char/README.md).
     - Open. The characteriser is not built (signoff/pending, plan:case:latch_constraints).
   * - Case 3
     - The retention keeper could not meet 1,000 nA, because with N1 high and NQ low M1 keeps M2 on against
       M4 and M5 (43 uA at tt as first estimated).
     - High, because retention_current could not be met.
     - mrl_rlatvbst_1 puts MPC, a PMOS gated by N1, between VDDC and M2's drain
       (cells/mrl_rlatvbst_1/README.md).
     - Shown. The retention bench reads 0.267 nA at tt and 1.506 nA at ss on the rated cell
       (retention_current, at most 1,000 nA), and mrl_latvbst_1, which now has MPC too, draws 1.20 nA at
       worst (static_vbst, at most 1,000 nA, against 19,770 nA as first drawn), both in the CI run of the
       rated VB-ST cells.
   * - Entry
     - GATE = 0, then SLEEP_B falls, takes mrl_rlatvbst_1's XMNA past the rating below 25 C.
     - Medium, because the stress bench omits it.
     - None. The rows bind at 25 C and 125 C.
     - Open (signoff/pending, mrl:weak:stress_ret_entry_unrun).

2. Runs
=======

The runs that the table names are the following.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - What it is
   * - CI run of 7ab2aa8
     - `bash .ci/run` on a clean clone of commit 7ab2aa8 with an empty HOME, 96 s on 8 cores
   * - CI run of the style repair's landing
     - `bash .ci/run` on a clean clone of commit 9ebd9be with an empty HOME and the shared folder beside
       it, 103 s on 8 cores (doc/budget.md, section 2.7)
   * - CI run of the rated VB-ST cells
     - `bash .ci/run` on a clean clone of commit 45571fe with an empty HOME and the shared folder beside it,
       156 s on 8 cores (doc/budget.md, section 2.8)
   * - study/ret
     - `tclsh study/run.tcl ret mrl_rlatvbst_1` at tt, on the extracted netlist

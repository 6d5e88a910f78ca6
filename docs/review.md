# Review table

One row for each finding of "mosretainlatch: design review of the plan" (R-1 to R-11, and R-12 to R-17 of the review of the work after the first cells): the finding, the test or
run that shows that its fix holds, and its state. A state is open until its part is built and its test has
passed in a CI run. Then, the cases of the second review of the plan.

| finding | what it was | test or run that shows the fix | state |
|---|---|---|---|
| R-1 | A planted mismatch fault could not be caught: signoff loads the kit's mismatch sections itself, so a patched project model deck changes nothing it simulates. | The [[fault]] mismatch_stripped (an own-test fault running the Monte Carlo runner's 20-sample spread test), and a unit test of the spread test with equal samples, which must fail. | open: the Monte Carlo runner and its model deck are not built (signoff/pending: plan:fault:mismatch_stripped) |
| R-2 | M3 cut from X, in schematic and layout, was aimed at DC checks; M3 carries no DC current. | The row bootstrap_vbst (X's rise, at least 500 mV at tt and ss; benches/bootstrap.sp) and the two M3 fault entries of signoff/mosretainlatch.toml. vbst_x_boost_mv of `signoff run` on the extracted netlist: clean 828.0 mV at tt and 728.6 mV at ss; with `m3_cut_from_x` (M3's gate on NQ in schematic and layout) 351.8 mV at tt and 306.7 mV at ss, so the row fails at both corners. `m3_cut_from_x_layout` fails lvs. On the schematic, with no wiring on X, the cut gives 557 mV at tt and 473 mV at ss: M2's own gate lifts X, and an M2 of 0.30/1.00 um would lift it 680 mV even after extraction (cells/mrl_latvbst_1/README.md, study). M2 is drawn at 0.15/0.50 um, the same current for a quarter of the gate. | shown in the CI run: the faults check's items m3_cut_from_x and m3_cut_from_x_layout, and the spec item bootstrap_vbst |
| R-3 | The block buffered SLEEP and SLEEP_B with cells on the switched VDD. | block/config.mk: DONT_BUFFER_PORTS = 1, dont_touch on SLEEP and SLEEP_B, every instance dont_touch. block/sleep_drivers.tcl reads the final database in `make block` and fails when a driver of SLEEP, SLEEP_B, a header's gate or a retention latch's SLEEP_B is no block pin and no VDDC-powered output; tests/sleep_drivers.test makes it fail on a VDD-powered cell inserted on SLEEP and on SLEEP_B, a gate with no driver, and a missing or garbled database. | shown in the CI run: `make block` prints the check's lines (2 nets, 0 problems) |
| R-4 | The switched VDD would be several nets in the routed GDS. | platform/mrl/pdn.tcl: a Metal4 VDD strap joins the VDD rail of every row pair; platform/mrl/check_supplies.tcl runs `check_power_grid` on VDDC, VSS and VDD in the final stage; the routed check's lvs on the block of 4 rows. | shown in the CI run: `make block` (PSM-0040 for VDD) and the routed check's lvs (262 devices match) |
| R-5 | Fill after routing would short the VDDC band to signal wires. | platform/mrl/vddc_blockage.tcl: a Metal2 blockage over each row's VDDC band before global routing, which then checks that every placed cell's band lies within one (tests/platform.test: all four orientations and a header pass, a band outside fails); the routed check's lvs. | shown in the CI run: the routed check's lvs and drc on the filled block |
| R-6 | CI copied the built views over the committed ones before the rebuilt check. | `make test` never runs `make views`: tests/flow.test (flow-2) reads the commands of `make -n -B test` and finds no copy into lef/. The [[fault]] stale_lef patches one committed LEF number (mrl_tap_1's VDD rail 10 nm taller) and must fail rebuilt in the CI run's faults check. | shown in the CI run: see the faults check of build/signoff/mosretainlatch/report.json |
| R-7 | Characterisation and the rest of CI did not fit 60 minutes on 2 cores. | docs/budget.md: each CI step's measured time against the plan's budget, from the first landing on. | open: measured for the steps built so far, the block among them (103 s of wall time for all of CI on 8 cores); characterisation and Monte Carlo are not built |
| R-8 | A Via1 to VDDC on the track at y = 2.94 broke M1.b against the VDD rail. | VDDC centred at y = 2.73; template/README.md derives the clearance (0.265 um against 0.18 um) and template/check.tcl checks it, with a case just past the limit in tests/template.test; mrl_tap_1, which has that Via1, passes drc and abutment in the CI run. | shown in the CI run: drc and abutment items of mrl_tap_1 |
| R-9 | The header's size was not tied to its current. | The header bench (benches/header.sp): rated_ma 0.35 mA at tt and ss; drop_pct 2.69% at tt and 4.44% at ss, under 5%; a hand check from the extracted header's 138 ohm at ss gives 4.46% (cells/mrl_hdrsw_1/README.md). The strap pitch from a bench of a segment's peak current comes with the block. | shown in the CI run for the header: spec items header_rated and header_drop; the strap pitch is open until the block (issue of the OpenROAD platform and block) |
| R-10 | The wake-up sequence left GATE free. | The retention bench's cases f1 and f0 (GATE floating and pulled to VDDC while VDD is off: kept_gate_float = 1 at tt and ss) and w1 and w0 (GATE = 1 at the rise of SLEEP_B: overwritten = 1 at tt and ss); the rules in cells/mrl_rlatvbst_1/README.md, "Sequence and its rules". | shown in the CI run: the retention bench's run logs print kept_gate_float and overwritten (they bind no row) |
| R-11 | ngspice ran two threads with the kit's .spiceinit. | signoff writes `set num_threads=1` into the start-up file of every run it makes (its spice module, read): the hold bench. The project's own decks run through study/run.tcl, which appends it to the kit's start-up file; tests/study.test (study-2) reads it back from a run's folder in CI. | shown for the decks built so far (hold, bootstrap, study/latch, study/vbst); each new deck runs through one of the two |
| R-12 | A single-height header is never inserted by pdngen. | `mrl_hdrsw_1` is double height on site `mrl_site_2` (template/mrl_site_2.lef; template/README.md, "Double-height site"): drc, lvs, lef and abutment rows_6.72um pass; pdngen inserts 2 headers in the block's 2 row pairs (block/README.md). | shown in the CI run: the header's drawn checks and the routed check, which finds mrl_hdrsw_1 used as now drawn |
| R-13 | The Verilog that signoff judges would never get its delays. | A generator of build/verilog/CELL.v from the hand-written model and the tt Liberty, committed to verilog/ by `make views`, with [[rebuilt]] for verilog/ and liberty/. The hand-written models (cells/CELL/CELL.v) have no delay. | open: the characteriser, whose tables the delays come from, is not built |
| R-14 | The retention latch had no SLEEP_B arcs. | SLEEP_B-to-Q arcs when GATE, and D's setup and hold against SLEEP_B falling; liberty and arcs pass for mrl_rlatvbst_1. The liberty check lists the SLEEP_B rise to Q arc among the missing ones now. | open: the characteriser is not built |
| R-15 | The retention keeper had no supply in the logic check. | `bias = {VDDC = "vdd"}` in [library] of signoff/mosretainlatch.toml: logic passes for mrl_rlatvbst_1 at tt and ss (60 steps agree with the Verilog model and with the Liberty function at each corner). | shown in the CI run: logic items mrl_rlatvbst_1/tt and /ss |
| R-16 | A fault that patches a layout script never reached the layout. | Every [[fault]] whose patch touches a layout script has `build = "make build/gds/mrl_latvbst_1.gds"`: m3_cut_from_x (caught by spec:bootstrap_vbst), m3_cut_from_x_layout and d_gate_swapped_labels (caught by lvs), d_gate_swapped (caught by logic). | shown in the CI run: the faults check |
| R-17 | The block flow could remove or swap row cells. | block/config.mk: placement not timing-driven, dont_touch on every instance, no repair after global routing; the resize and CTS stages, which need a buffer, pass the placement on unchanged (block/flow.sh). The routed check finds every built row cell used as now drawn. | shown in the CI run: the routed check's uses/ items |

## Second review of the plan

Three cases from a second reading of the plan and the specification; nothing was simulated by the review. Each
held for the plan as written. Cases 1 and 3 are built and shown below; case 2 stands on signoff/pending and its
rule is written into the part's description.

| case | what it found | rule for the part | state |
|---|---|---|---|
| 1 | The retention bench could pass with VDD never collapsing: with 100 fF on VDD and about 1 nA of net leakage, VDD falls 10 mV a microsecond, and the header's own leakage can hold VDD near VDDC. A keeper wired to VDD by mistake, in schematic and layout alike, would then keep both values, and hold_ret runs with VDD on. | After SLEEP rises, a bench switch pulls VDD below 50 mV and keeps it there for the whole hold time, released just before wake-up; the bench fails when VDD was not below 50 mV (benches/README.md, retention). | shown: with VDD forced below 50 mV (highest 0.011 mV at tt, 0.021 mV at ss), kept = 1 at tt and ss in the CI run (spec item retention_kept); tests/retention.test, a copy whose keeper is wired to VDD, gives kept = 0, and copies whose bench switch holds VDD at 60 mV and 40 mV give kept = 0 and kept = 1 with both values read back; tests/benches.test (benches-15) gives kept = 0 when VDD never falls below 50 mV |
| 2 | GATE-to-Q push-out cannot measure a latch's setup or hold at GATE falling: GATE-to-Q starts at GATE rising. A D change while the latch is still open is captured with an unchanged GATE-to-Q, so hold reads as passed; a safe late D pushes GATE-to-Q out, so setup follows the bench's pulse width. | Setup by a search on D-to-Q push-out; hold by a stated limit of disturbance at Q; for both, the intended value on N1 and Q well after GATE has fallen; the plain sweep that checks setup uses the same criterion (char/README.md). | not built yet (signoff/pending: plan:case:latch_constraints) |
| 3 | The retention keeper has no means of meeting retention_current's 1,000 nA: with N1 high and NQ low, M1 keeps X near VDDC, so M2 conducts through M4 and M5 for the whole sleep; the plan's first estimate is 43 uA at tt. Weakening M2 about 43 times would leave NQ's rise at about 3 ns to mid-supply. | mrl_rlatvbst_1 puts a PMOS between VDDC and M2's drain, gate N1, body VDDC, which cuts the path while NQ is low and conducts when NQ must rise; its study states the current per state (cells/mrl_rlatvbst_1/README.md). | shown: with MPC, the retained VDDC current is 0.256 nA (kept 1) and 0.730 nA (kept 0) at tt as DC states, against 19,770 nA without it (study/ret, cells/mrl_rlatvbst_1/README.md); the retention bench reads 2.421 nA at tt in the CI run (spec item retention_current, at most 1,000 nA) |

latch transient: Q follows D while GATE = 1, holds while GATE = 0
* ------------------------------------------------------------------------
* tran.sp    latch transient, transparent and holding
* ------------------------------------------------------------------------
.include corner.inc
.include dut.inc

* Input ramp, 0 to 100%
.param tr=50p

* -- Supplies and inputs ---------------------------------------------------
Vvdd   vdd   0  {vdd}
Vvddc  vddc  0  {vdd}
* GATE is 1 until 14 ns, 0 from 14 to 24 ns, 1 from 24 to 28 ns, 0 from 28 to 38 ns, then 1.
Vgate  gate  0  pwl(0 {vdd} 14n {vdd} {14n+tr} 0 24n 0 {24n+tr} {vdd} 28n {vdd} {28n+tr} 0 38n 0 {38n+tr} {vdd})
* D rises at 2 ns and falls at 6 ns while the latch is transparent, then rises at 10 ns. It toggles
* at 16, 18 and 20 ns while GATE = 0 and ends at 0, then toggles at 30, 32 and 34 ns while GATE = 0
* and ends at 1.
Vd     d     0  pwl(0 0 2n 0 {2n+tr} {vdd} 6n {vdd} {6n+tr} 0 10n 0 {10n+tr} {vdd}
+ 16n {vdd} {16n+tr} 0 18n 0 {18n+tr} {vdd} 20n {vdd} {20n+tr} 0
+ 30n 0 {30n+tr} {vdd} 32n {vdd} {32n+tr} 0 34n 0 {34n+tr} {vdd})
Xdut   d gate q vdd 0 vddc dut
Cload  q     0  5f

* Largest step fixed at 2 ps
.tran 1p 42n 0 2p

* -- Measures, delays at 50% of vdd ----------------------------------------
.meas tran vdd_v find v(vdd) at=1n

* Transparent
.meas tran tdq_rise trig v(d) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.meas tran tdq_fall trig v(d) val={vdd/2} fall=1 targ v(q) val={vdd/2} fall=1
.meas tran q_after_rise find v(q) at=5n
.meas tran q_after_fall find v(q) at=9n

* Holding 1 from 15 to 24 ns and 0 from 29 to 38 ns
.meas tran q_hold1_min min v(q) from=15n to=24n
.meas tran q_hold0_max max v(q) from=29n to=38n

* GATE rising onto a D that differs from Q
.meas tran tgq_fall trig v(gate) val={vdd/2} rise=1 td=20n targ v(q) val={vdd/2} fall=1 td=20n
.meas tran tgq_rise trig v(gate) val={vdd/2} rise=1 td=35n targ v(q) val={vdd/2} rise=1 td=35n
.meas tran q_end find v(q) at=42n

* Supply current late in each hold window, to compare with the hold bench's operating points. The
* cell stores 1 with D = 0 at 23.9 ns and 0 with D = 1 at 37.9 ns.
.meas tran i_vdd_1 find i(vvdd) at=23.9n
.meas tran i_vddc_1 find i(vvddc) at=23.9n
.meas tran i_vdd_0 find i(vvdd) at=37.9n
.meas tran i_vddc_0 find i(vvddc) at=37.9n

.end

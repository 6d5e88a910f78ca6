mosretainlatch bootstrap: the rise of X while NQ of mrl_latvbst_1 goes from low to high
* ------------------------------------------------------------------------
* bootstrap.sp    bootstrap of X in mrl_latvbst_1
* ------------------------------------------------------------------------

* Stand-alone default, which signoff overrides at each corner
.param vdd=1.2

* -- Stimulus and latch ----------------------------------------------------
Vvdd   vdd   0  {vdd}
Vgate  gate  0  {vdd}
* D falls at 1 ns. The 10 ns window holds NQ's rise at ss, which takes about 2 ns on the schematic.
Vd     d     0  pwl(0 {vdd} 1n {vdd} 1.05n 0)
Xdut   d gate q vdd 0 vdd mrl_latvbst_1
Cq     q     0  5f

* -- Transient and figures -------------------------------------------------
.control
* Braces in .control are vector expressions, so {vdd/2} and {vdd/10} read the node vdd, which Vvdd
* holds at the parameter. Keep that node name.
tran 2p 11n
meas tran vbst_x_start find v(xdut.x) at=1n
meas tran vbst_nq_end find v(xdut.nq) at=11n
meas tran vbst_nq_rise when v(xdut.nq)={vdd/2} rise=1 td=1n

* Rise of X from NQ at 10% of VDD
* The rise is read from NQ's own start, not from D's edge, because a pull-up that steps up before NQ
* moves couples into X through M2's gate and would count as boost.
meas tran vbst_nq_lift when v(xdut.nq)={vdd/10} rise=1 td=1n
meas tran vbst_x_base find v(xdut.x) at=$&vbst_nq_lift
meas tran vbst_x_peak max v(xdut.x) from=$&vbst_nq_lift to=11n

* Boost and peak are multiplied by the NQ crossing, so that a run where NQ never passes VDD/2 prints
* neither and is void.
let vbst_x_boost_mv = 1000 * (vbst_x_peak - vbst_x_base) * (vbst_nq_rise gt 0)
let vbst_x_peak_mv  = 1000 * vbst_x_peak * (vbst_nq_rise gt 0)
let vbst_x_start_mv = 1000 * vbst_x_start
let vbst_nq_end_mv  = 1000 * vbst_nq_end
let vbst_nq_end_pct = 100 * vbst_nq_end / v(vdd)[0]
print vbst_x_boost_mv
print vbst_x_peak_mv
print vbst_x_start_mv
print vbst_nq_end_mv
print vbst_nq_end_pct
.endc

.end

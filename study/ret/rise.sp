mrl_rlatvbst_1 study: NQ's rise and X's bootstrap, with and without MPC's cut
* ------------------------------------------------------------------------
* rise.sp    NQ rise and bootstrap, ret_cut against ret_nocut
* ------------------------------------------------------------------------
.include corner.inc
.include ret_variants.spice

* -- Transparent instances -------------------------------------------------
* SLEEP_B = 1 and GATE = 1 with VDD on. D falls at 1 ns in 50 ps.
Vhi    hi    0  {vdd}
Vd     d     0  pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vtc    tc    0  {vdd}
Xtc    d hi hi tc_q tc 0 tc ret_cut
Ctc    tc_q  0  5f
Vtn    tn    0  {vdd}
Xtn    d hi hi tn_q tn 0 tn ret_nocut
Ctn    tn_q  0  5f

* -- Transient and figures -------------------------------------------------
.control
op
let half = v(hi) / 2
let tenth = v(hi) / 10
set half = "$&half"
set tenth = "$&tenth"
tran 1p 11n 0 2p

* The measures write to /dev/null, so that the log holds the figures alone.
meas tran cut_tnq trig v(d) val=$half fall=1 targ v(xtc.nq) val=$half rise=1 > /dev/null
meas tran cut_tq trig v(d) val=$half fall=1 targ v(tc_q) val=$half fall=1 > /dev/null
meas tran nocut_tnq trig v(d) val=$half fall=1 targ v(xtn.nq) val=$half rise=1 > /dev/null
meas tran nocut_tq trig v(d) val=$half fall=1 targ v(tn_q) val=$half fall=1 > /dev/null

* X's rise from NQ at 10% of VDD, as in the bootstrap bench
meas tran cut_lift when v(xtc.nq)=$tenth rise=1 td=1n > /dev/null
meas tran cut_x0 find v(xtc.x) at=$&cut_lift > /dev/null
meas tran cut_xpk max v(xtc.x) from=$&cut_lift to=11n > /dev/null
meas tran nocut_lift when v(xtn.nq)=$tenth rise=1 td=1n > /dev/null
meas tran nocut_x0 find v(xtn.x) at=$&nocut_lift > /dev/null
meas tran nocut_xpk max v(xtn.x) from=$&nocut_lift to=11n > /dev/null

let cut_tnq_ps     = 1e12 * cut_tnq
let cut_tq_ps      = 1e12 * cut_tq
let cut_boost_mv   = 1000 * (cut_xpk - cut_x0)
let nocut_tnq_ps   = 1e12 * nocut_tnq
let nocut_tq_ps    = 1e12 * nocut_tq
let nocut_boost_mv = 1000 * (nocut_xpk - nocut_x0)
print cut_tnq_ps
print cut_tq_ps
print cut_boost_mv
print nocut_tnq_ps
print nocut_tq_ps
print nocut_boost_mv
.endc
.end

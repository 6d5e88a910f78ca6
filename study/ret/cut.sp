mrl_rlatvbst_1 study: the keeper's VDDC current while retained, with and without MPC's cut
* ------------------------------------------------------------------------
* cut.sp    retained VDDC current, ret_cut against ret_nocut
* ------------------------------------------------------------------------
* The transparent run is in rise.sp, because with both in one deck op needed gmin stepping and left
* the state with NQ high for the one with NQ low.
.include corner.inc
.include ret_variants.spice

* -- Retained instances ----------------------------------------------------
* SLEEP_B = 0, GATE = 0 and D = 0. Each variant stores 1 in one instance and 0 in the other, each on
* its own VDDC source, and VDD comes from Vret.
Vlo    lo    0  0
Vhi    hi    0  {vdd}
Vret   ret   0  {vdd}
Vc1    c1    0  {vdd}
Xc1    lo lo lo c1_q ret 0 c1 ret_cut
.nodeset v(xc1.n1)={vdd} v(xc1.nq)=0 v(xc1.n2)={vdd}
Vc0    c0    0  {vdd}
Xc0    lo lo lo c0_q ret 0 c0 ret_cut
.nodeset v(xc0.n1)=0 v(xc0.nq)={vdd} v(xc0.n2)=0
Vn1    n1s   0  {vdd}
Xn1    lo lo lo n1_q ret 0 n1s ret_nocut
.nodeset v(xn1.n1)={vdd} v(xn1.nq)=0 v(xn1.n2)={vdd}
Vn0    n0s   0  {vdd}
Xn0    lo lo lo n0_q ret 0 n0s ret_nocut
.nodeset v(xn0.n1)=0 v(xn0.nq)={vdd} v(xn0.n2)=0

* -- VDD swept off and figures ---------------------------------------------
.control
op
* Sweep VDD down in 10 mV steps from the states found with VDD on, each step starting from the one
* before. An op with VDD at 0 V found only the state with NQ low, though a transient from the other
* state (20 us, 1 ms) kept NQ high.
set top = "$&v(hi)"
dc Vret $top 0 -0.01
let last = length(v(ret)) - 1
let ret_vdd = v(ret)[last]
let cut_vddc_na_1   = -1e9 * i(vc1)[last]
let cut_vddc_na_0   = -1e9 * i(vc0)[last]
let nocut_vddc_na_1 = -1e9 * i(vn1)[last]
let nocut_vddc_na_0 = -1e9 * i(vn0)[last]
let nq_c1 = v(xc1.nq)[last]
let nq_c0 = v(xc0.nq)[last]
let nq_n1 = v(xn1.nq)[last]
let nq_n0 = v(xn0.nq)[last]
print ret_vdd nq_c1 nq_c0 nq_n1 nq_n0
print cut_vddc_na_1
print cut_vddc_na_0
print nocut_vddc_na_1
print nocut_vddc_na_0
.endc
.end

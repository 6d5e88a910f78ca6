mosretainlatch hold: static hold of each latch in latch mode
* ------------------------------------------------------------------------
* hold.sp    static hold of the four latches
* ------------------------------------------------------------------------

* Stand-alone default, which signoff overrides at each corner
.param vdd=1.2

* -- Shared inputs ---------------------------------------------------------
* GATE low holds every latch in latch mode, and each instance sees D at the rail opposite its state.
Vgate  gate  0  0
Vdlo   dlo   0  0
Vdhi   dhi   0  {vdd}

* -- Latch instances -------------------------------------------------------
* Every instance has its own VDD and VDDC sources, so that each current is its own. VDDC is tied to
* vdd. The .nodeset lines are only a starting guess that ngspice releases before it solves again, so
* a state that is no DC solution is left. They name N1, NQ and N2 alone, to avoid steering op onto
* the metastable point.

* mrl_latref_1, stored 1 and stored 0
Vref1_vdd    ref1_vdd    0  {vdd}
Vref1_vddc   ref1_vddc   0  {vdd}
Xref1        dlo gate ref1_q ref1_vdd 0 ref1_vddc mrl_latref_1
.nodeset v(xref1.n1)={vdd} v(xref1.nq)=0 v(xref1.n2)={vdd}
Vref0_vdd    ref0_vdd    0  {vdd}
Vref0_vddc   ref0_vddc   0  {vdd}
Xref0        dhi gate ref0_q ref0_vdd 0 ref0_vddc mrl_latref_1
.nodeset v(xref0.n1)=0 v(xref0.nq)={vdd} v(xref0.n2)=0

* mrl_latst_1, stored 1 and stored 0
Vst1_vdd     st1_vdd     0  {vdd}
Vst1_vddc    st1_vddc    0  {vdd}
Xst1         dlo gate st1_q st1_vdd 0 st1_vddc mrl_latst_1
.nodeset v(xst1.n1)={vdd} v(xst1.nq)=0 v(xst1.n2)={vdd}
Vst0_vdd     st0_vdd     0  {vdd}
Vst0_vddc    st0_vddc    0  {vdd}
Xst0         dhi gate st0_q st0_vdd 0 st0_vddc mrl_latst_1
.nodeset v(xst0.n1)=0 v(xst0.nq)={vdd} v(xst0.n2)=0

* mrl_latvbst_1, stored 1 and stored 0. A guess of X and Y at VDD for stored 0 (Y sits at VDD - Vth6)
* led op to the metastable point, with N1 and NQ near 0.54 V at ss on the schematic.
Vvbst1_vdd   vbst1_vdd   0  {vdd}
Vvbst1_vddc  vbst1_vddc  0  {vdd}
Xvbst1       dlo gate vbst1_q vbst1_vdd 0 vbst1_vddc mrl_latvbst_1
.nodeset v(xvbst1.n1)={vdd} v(xvbst1.nq)=0 v(xvbst1.n2)={vdd}
Vvbst0_vdd   vbst0_vdd   0  {vdd}
Vvbst0_vddc  vbst0_vddc  0  {vdd}
Xvbst0       dhi gate vbst0_q vbst0_vdd 0 vbst0_vddc mrl_latvbst_1
.nodeset v(xvbst0.n1)=0 v(xvbst0.nq)={vdd} v(xvbst0.n2)=0

* mrl_rlatvbst_1, stored 1 and stored 0, awake with SLEEP_B = 1
Vsleep_b     sleep_b     0  {vdd}
Vret1_vdd    ret1_vdd    0  {vdd}
Vret1_vddc   ret1_vddc   0  {vdd}
Xret1        dlo gate sleep_b ret1_q ret1_vdd 0 ret1_vddc mrl_rlatvbst_1
.nodeset v(xret1.n1)={vdd} v(xret1.nq)=0 v(xret1.n2)={vdd}
Vret0_vdd    ret0_vdd    0  {vdd}
Vret0_vddc   ret0_vddc   0  {vdd}
Xret0        dhi gate sleep_b ret0_q ret0_vdd 0 ret0_vddc mrl_rlatvbst_1
.nodeset v(xret0.n1)=0 v(xret0.nq)={vdd} v(xret0.n2)=0

* -- Operating point and figures -------------------------------------------
.control
op

* Q within 10% of its own supply
let ref_hold_1 = v(ref1_q) ge 0.9 * v(ref1_vdd)
let ref_hold_0 = v(ref0_q) le 0.1 * v(ref0_vdd)
let ref_ok = ref_hold_1 and ref_hold_0
* A source's current flows into its + node, so the current it delivers is the negative.
let ref_static_na_1  = -1e9 * (i(vref1_vdd) + i(vref1_vddc))
let ref_static_na_0  = -1e9 * (i(vref0_vdd) + i(vref0_vddc))
let st_ok = (v(st1_q) ge 0.9 * v(st1_vdd)) and (v(st0_q) le 0.1 * v(st0_vdd))
let st_static_na_1   = -1e9 * (i(vst1_vdd) + i(vst1_vddc))
let st_static_na_0   = -1e9 * (i(vst0_vdd) + i(vst0_vddc))
let vbst_ok = (v(vbst1_q) ge 0.9 * v(vbst1_vdd)) and (v(vbst0_q) le 0.1 * v(vbst0_vdd))
let vbst_static_na_1 = -1e9 * (i(vvbst1_vdd) + i(vvbst1_vddc))
let vbst_static_na_0 = -1e9 * (i(vvbst0_vdd) + i(vvbst0_vddc))
let ret_ok = (v(ret1_q) ge 0.9 * v(ret1_vdd)) and (v(ret0_q) le 0.1 * v(ret0_vdd))
let ret_static_na_1  = -1e9 * (i(vret1_vdd) + i(vret1_vddc))
let ret_static_na_0  = -1e9 * (i(vret0_vdd) + i(vret0_vddc))

* Worse state of mrl_latvbst_1
let vbst_static_na = vbst_static_na_1
if vbst_static_na_0 > vbst_static_na_1
  let vbst_static_na = vbst_static_na_0
end

* Node levels for the log
print v(ref1_q) v(xref1.n1) v(xref1.nq) v(ref0_q) v(xref0.n1) v(xref0.nq)
print v(st1_q) v(xst1.n1) v(xst1.nq) v(xst1.x) v(xst1.y) v(st0_q) v(xst0.n1) v(xst0.nq) v(xst0.x) v(xst0.y)
print v(vbst1_q) v(xvbst1.n1) v(xvbst1.nq) v(xvbst1.x) v(xvbst1.y)
print v(vbst0_q) v(xvbst0.n1) v(xvbst0.nq) v(xvbst0.x) v(xvbst0.y)
print v(ret1_q) v(xret1.n1) v(xret1.nq) v(xret1.x) v(ret0_q) v(xret0.n1) v(xret0.nq) v(xret0.x)

* Figures
print ref_ok
print ref_static_na_1
print ref_static_na_0
print st_ok
print st_static_na_1
print st_static_na_0
print vbst_ok
print vbst_static_na_1
print vbst_static_na_0
print vbst_static_na
print ret_ok
print ret_static_na_1
print ret_static_na_0
.endc

.end

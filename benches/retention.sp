mosretainlatch retention: mrl_rlatvbst_1 keeps its state through a VDD-off sequence of mrl_hdrsw_1
* ------------------------------------------------------------------------
* retention.sp    retention of mrl_rlatvbst_1 through VDD off
* ------------------------------------------------------------------------

* Stand-alone default, which signoff overrides at each corner
.param vdd=1.2

* VDD domain of each case
.param cdom=10f

* -- Switches --------------------------------------------------------------
* The bench switch pulls VDD to VSS through 100 ohm while the header is off, so that a keeper wired
* to VDD by mistake loses its state here.
.model bench_switch sw vt={vdd/2} vh=0.05 ron=100 roff=1e12
.model gate_switch sw vt={vdd/2} vh=0.05 ron=1 roff=1e15

* -- Shared controls -------------------------------------------------------
Vgate     gate     0  pwl(0 {vdd} 2n {vdd} 2.05n 0)
Vgate_w   gate_w   0  pwl(0 {vdd} 2n {vdd} 2.05n 0 1020n 0 1020.05n {vdd})
Vsleep_b  sleep_b  0  pwl(0 {vdd} 5n {vdd} 5.05n 0 1030n 0 1030.05n {vdd})
Vsleep    sleep    0  pwl(0 0 7n 0 7.05n {vdd} 1010n {vdd} 1010.05n 0)
Vforce    force    0  pwl(0 0 9n 0 9.01n {vdd} 1009n {vdd} 1009.01n 0)
* Cuts GATE from its source from 7 to 1010 ns in the floating cases
Vcut      cut      0  pwl(0 {vdd} 7n {vdd} 7.01n 0 1010n 0 1010.01n {vdd})
Vd1       d1       0  pwl(0 {vdd} 4n {vdd} 4.05n 0)
Vd0       d0       0  pwl(0 0 4n 0 4.05n {vdd})
Vhc       hc       0  {vdd}

* -- One case --------------------------------------------------------------
* Each case has its own header, VDD domain and bench switch, and its latch has its own VDDC source.
.subckt retcase d g vddc_l hc sleep sleep_b force q vdd
Xh      sleep vdd 0 hc mrl_hdrsw_1
Cdom    vdd 0 {cdom}
Sforce  vdd 0 force 0 bench_switch
Xl      d g sleep_b q vdd 0 vddc_l mrl_rlatvbst_1
Cq      q 0 2f
.ends retcase

* -- Kept cases ------------------------------------------------------------
Vk1  k1_c  0  {vdd}
Xk1  d1 gate k1_c hc sleep sleep_b force k1_q k1_v retcase
Vk0  k0_c  0  {vdd}
Xk0  d0 gate k0_c hc sleep sleep_b force k0_q k0_v retcase

* -- Floating GATE cases ---------------------------------------------------
* Each case's GATE is cut from the shared GATE and pulled to VDDC through 1 GOhm, the level that
* would open TG1 but for SLEEP_B.
Sf1  gate f1_g cut 0 gate_switch
Rf1  f1_g hc 1g
Cf1  f1_g 0 1f
Vf1  f1_c 0 {vdd}
Xf1  d1 f1_g f1_c hc sleep sleep_b force f1_q f1_v retcase
Sf0  gate f0_g cut 0 gate_switch
Rf0  f0_g hc 1g
Cf0  f0_g 0 1f
Vf0  f0_c 0 {vdd}
Xf0  d0 f0_g f0_c hc sleep sleep_b force f0_q f0_v retcase

* -- Overwrite cases -------------------------------------------------------
Vw1  w1_c  0  {vdd}
Xw1  d1 gate_w w1_c hc sleep sleep_b force w1_q w1_v retcase
Vw0  w0_c  0  {vdd}
Xw0  d0 gate_w w0_c hc sleep sleep_b force w0_q w0_v retcase

* -- Transient and figures -------------------------------------------------
.control
tran 10p 1045n 0 1n
let top = v(hc)[0]
set hi = "$&top"

* Read-backs, VDD while off, VDDC current
meas tran k1_q find v(k1_q) at=1040n
meas tran k0_q find v(k0_q) at=1040n
meas tran f1_q find v(f1_q) at=1040n
meas tran f0_q find v(f0_q) at=1040n
meas tran w1_q find v(w1_q) at=1040n
meas tran w0_q find v(w0_q) at=1040n
meas tran k1_vmax max v(k1_v) from=20n to=1009n
meas tran k0_vmax max v(k0_v) from=20n to=1009n
meas tran f1_vmax max v(f1_v) from=20n to=1009n
meas tran f0_vmax max v(f0_v) from=20n to=1009n
meas tran k1_i avg i(vk1) from=900n to=1000n
meas tran k0_i avg i(vk0) from=900n to=1000n
meas tran k1_vend find v(k1_v) at=1040n
let vdd_off_max_mv = 1000 * k1_vmax
if k0_vmax > k1_vmax
  let vdd_off_max_mv = 1000 * k0_vmax
end

* VDD below 50 mV, Q within 10%
let k_off = (k1_vmax lt 0.05) and (k0_vmax lt 0.05)
let f_off = (f1_vmax lt 0.05) and (f0_vmax lt 0.05)
let kept = k_off and (k1_q ge 0.9 * top) and (k0_q le 0.1 * top)
let kept_gate_float = f_off and (f1_q ge 0.9 * top) and (f0_q le 0.1 * top)
let overwritten = (w1_q le 0.1 * top) and (w0_q ge 0.9 * top)

* A source's current flows into its + node, so the current it delivers is the negative.
let vddc_na_1 = -1e9 * k1_i
let vddc_na_0 = -1e9 * k0_i
let vddc_na = vddc_na_1
if vddc_na_0 > vddc_na_1
  let vddc_na = vddc_na_0
end
let vdd_back_pct = 100 * k1_vend / top

print kept
print kept_gate_float
print overwritten
print vdd_off_max_mv
print vddc_na
print vddc_na_1
print vddc_na_0
print vdd_back_pct
.endc

.end

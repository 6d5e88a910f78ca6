mosretainlatch header: the header switch mrl_hdrsw_1's drop, leakage and wake-up
* ------------------------------------------------------------------------
* header.sp    drop, leakage and wake-up of mrl_hdrsw_1
* ------------------------------------------------------------------------

* Stand-alone default, which signoff overrides at each corner
.param vdd=1.2

* Rated current and domain capacitance, as cells/mrl_hdrsw_1/README.md states them
.param rated=0.35m
.param cdom=1p

* -- Header on, rated load -------------------------------------------------
Von_c   on_c  0     {vdd}
Von_s   on_s  0     0
Xon     on_s  on_v  0  on_c  mrl_hdrsw_1
* Zero-volt source as the load's ammeter
Von_m   on_v  on_i  0
Ion     on_i  0     {rated}

* -- Header off, VDD grounded ----------------------------------------------
* VDD is held at 0 V by Voff_v, whose current is the leakage into the rail.
Voff_c  off_c  0  {vdd}
Voff_s  off_s  0  {vdd}
Voff_v  off_v  0  0
Xoff    off_s  off_v  0  off_c  mrl_hdrsw_1

* -- Wake-up from 0 V ------------------------------------------------------
Vwk_c     wk_c     0     {vdd}
Vwk_s     wk_s     0     pwl(0 {vdd} 2n {vdd} 2.05n 0)
Xwk       wk_s     wk_v  0  wk_c  mrl_hdrsw_1
Cwk       wk_v     0     {cdom}
* The switch holds VDD at 0 V until 1 ns and then releases it, so that the domain starts empty.
Vwk_hold  wk_hold  0     pwl(0 1 1n 1 1.01n 0)
Swk       wk_v     0     wk_hold  0  hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* -- Analyses and figures --------------------------------------------------
.control
op
let rated_ma = 1e3 * i(von_m)
let drop_pct = 100 * (v(on_c) - v(on_v)) / v(on_c)
* A source's current flows into its + node, and the current into the grounded rail enters Voff_v's +.
let off_leak_na = 1e9 * i(voff_v)
* Keep the wake levels as strings, because a vector lives only in its own analysis's plot.
let v50 = v(wk_c) / 2
let v95 = 0.95 * v(wk_c)
set v50 = "$&v50"
set v95 = "$&v95"
print rated_ma
print drop_pct
print off_leak_na
tran 1p 12n 0 5p
meas tran wake trig v(wk_s) val=$v50 fall=1 targ v(wk_v) val=$v95 rise=1
meas tran wake_vdd_end find v(wk_v) at=12n
let wake_ns = 1e9 * wake
let wake_vdd_end_pct = 100 * wake_vdd_end / v(wk_c)[0]
print wake_ns
print wake_vdd_end_pct
.endc

.end

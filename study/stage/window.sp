mrl_latvbst_1 and mrl_rlatvbst_1 stage study: X and NQ as D falls, for each stage variant
* ------------------------------------------------------------------------
* window.sp    bootstrap and write window of the stage variants
* ------------------------------------------------------------------------
.include corner.inc
.include stage_variants.spice

* -- Transparent latch -----------------------------------------------------
* GATE = 1 and SLEEP_B = 1. The latch starts from the DC state with D = 1 (NQ low), and D falls at
* 1 ns in 50 ps. The parameter variant picks the one instance, by its place in the list tags below.
.param variant=1
Vvdd   vdd   0  {vdd}
Vd     d     0  pwl(0 {vdd} 1n {vdd} 1.05n 0)
Cq     q     0  5f

.if (variant == 1)
Xdut   d vdd      q  vdd 0 vdd  lat_library
.elseif (variant == 2)
Xdut   d vdd      q  vdd 0 vdd  lat_paper
.elseif (variant == 3)
Xdut   d vdd      q  vdd 0 vdd  lat_mpc
.elseif (variant == 4)
Xdut   d vdd      q  vdd 0 vdd  lat_hv_m1
.elseif (variant == 5)
Xdut   d vdd      q  vdd 0 vdd  lat_restorer
.elseif (variant == 6)
Xdut   d vdd vdd  q  vdd 0 vdd  ret_library
.elseif (variant == 7)
Xdut   d vdd vdd  q  vdd 0 vdd  ret_paper
.elseif (variant == 8)
Xdut   d vdd vdd  q  vdd 0 vdd  ret_mpc
.elseif (variant == 9)
Xdut   d vdd vdd  q  vdd 0 vdd  ret_hv_m1
.elseif (variant == 10)
Xdut   d vdd vdd  q  vdd 0 vdd  ret_restorer
.endif

* N1, NQ and N2 of the state with D = 1, to spare op the gmin stepping
.nodeset v(xdut.n1)={vdd} v(xdut.nq)=0 v(xdut.n2)={vdd}

* -- Transients and figures ------------------------------------------------
.control
* Each variant runs in a circuit of its own, because op of all ten together found no solution at ss
* 1.08 V -40 C. The measures write to /dev/null, so that the log holds the figures alone for the
* runner. A crossing that never comes is printed as none, because a variant that does not write
* within the window is a result of the study.
set tags = ( lat_library lat_paper lat_mpc lat_hv_m1 lat_restorer ret_library ret_paper ret_mpc ret_hv_m1 ret_restorer )
let k = 1
while k le 10
  set t = $tags[$&k]
  alterparam variant = $&k
  reset
  * Largest step 2 ps, 10 ns after D's edge
  tran 1p 11n 0 2p
  let top   = v(vdd)[0]
  let half  = top / 2
  let tenth = top / 10

  meas tran x_start find v(xdut.x) at=1n > /dev/null
  meas tran x_top max v(xdut.x) from=1n to=11n > /dev/null
  meas tran nq_end find v(xdut.nq) at=11n > /dev/null
  meas tran nq_top max v(xdut.nq) from=1n to=11n > /dev/null
  meas tran q_low min v(q) from=1n to=11n > /dev/null
  let x_start_mv = 1000 * x_start
  let x_peak_mv  = 1000 * x_top
  let nq_end_pct = 100 * nq_end / top
  echo "{$t}_x_start_mv = $&x_start_mv"
  echo "{$t}_x_peak_mv = $&x_peak_mv"
  echo "{$t}_nq_end_pct = $&nq_end_pct"

  * Start state
  let q_start = v(q)[0]
  if q_start lt 0.9 * top
    echo "Error: {$t} did not start with Q high"
  end

  * X's rise from NQ at 10% of VDD, as in the bootstrap bench
  if nq_top ge tenth
    meas tran lift when v(xdut.nq)=$&tenth rise=1 td=1n > /dev/null
    meas tran x_base find v(xdut.x) at=$&lift > /dev/null
    meas tran x_after max v(xdut.x) from=$&lift to=11n > /dev/null
    let x_rise_mv = 1000 * (x_after - x_base)
    echo "{$t}_x_rise_mv = $&x_rise_mv"
  else
    echo "{$t}_x_rise_mv = none"
  end

  * NQ's rise and Q's fall from D's edge, 50% to 50%
  if nq_top ge half
    meas tran tnq trig v(d) val=$&half fall=1 targ v(xdut.nq) val=$&half rise=1 > /dev/null
    let tnq_ps = 1e12 * tnq
    echo "{$t}_tnq_ps = $&tnq_ps"
  else
    echo "{$t}_tnq_ps = none"
  end
  if q_low le half
    meas tran tq trig v(d) val=$&half fall=1 targ v(q) val=$&half fall=1 > /dev/null
    let tq_ps = 1e12 * tq
    echo "{$t}_tq_ps = $&tq_ps"
  else
    echo "{$t}_tq_ps = none"
  end
  let k = k + 1
end
.endc

.end

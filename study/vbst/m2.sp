mrl_latvbst_1 study: M2's size and M3's other plate against X's rise, NQ's rise and the static current
* ------------------------------------------------------------------------
* m2.sp    M2 size and M3 plate sweep of mrl_latvbst_1
* ------------------------------------------------------------------------
.include corner.inc
.include vbst_variants.spice

* M2 as drawn, which alterparam moves at each point
.param w2=0.15u l2=0.50u

* -- Variants side by side -------------------------------------------------
* Each variant has its own VDD source. The latch is transparent and starts from the DC state with
* D = 1, and D falls at 1 ns in 50 ps.
Vgate     gate     0  {vdd}
Vd        d        0  pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vvdd_nq   vdd_nq   0  {vdd}
Xnq       d gate q_nq vdd_nq 0 vdd_nq vbst_nq
Cq_nq     q_nq     0  5f
Vvdd_y    vdd_y    0  {vdd}
Xy        d gate q_y vdd_y 0 vdd_y vbst_y
Cq_y      q_y      0  5f
Vvdd_cut  vdd_cut  0  {vdd}
Xcut      d gate q_cut vdd_cut 0 vdd_cut vbst_cut
Cq_cut    q_cut    0  5f

* -- Sweep of M2 and figures -----------------------------------------------
.control
* M2's points. W 0.30 um at L 1.00 um has the W/L of the drawn 0.15/0.50 with four times the gate
* area, and w015_l050 is the cell as drawn.
set ws    = ( 0.15u 0.15u 0.15u 0.15u 0.15u 0.30u )
set ls    = ( 0.13u 0.25u 0.50u 1.00u 2.00u 1.00u )
set names = ( w015_l013 w015_l025 w015_l050 w015_l100 w015_l200 w030_l100 )
* The nodes are listed whole, because ngspice reads no '.' after a variable's name.
set vs       = ( nq y cut )
set supplies = ( vvdd_nq vvdd_y vvdd_cut )
set xs       = ( xnq.x xy.x xcut.x )
set nqs      = ( xnq.nq xy.nq xcut.nq )
set qs       = ( q_nq q_y q_cut )

let i = 1
while i le 6
  set k = "$&i"
  alterparam w2=$ws[$k]
  alterparam l2=$ls[$k]
  reset
  * Largest step 2 ps
  tran 1p 11n 0 2p
  * Half the supply is taken from the supply itself, because .param values are not vectors here.
  let half = v(vdd_nq)[0] / 2
  let tenth = v(vdd_nq)[0] / 10
  let j = 1
  while j le 3
    set m = "$&j"
    meas tran istat find i($supplies[$m]) at=0.9n > /dev/null
    meas tran xstart find v($xs[$m]) at=1n > /dev/null
    meas tran tnq trig v(d) val=$&half fall=1 targ v($nqs[$m]) val=$&half rise=1 > /dev/null
    meas tran tq trig v(d) val=$&half fall=1 targ v($qs[$m]) val=$&half fall=1 > /dev/null
    * X's rise from NQ at 10% of VDD, as in the bootstrap bench
    meas tran lift when v($nqs[$m])=$&tenth rise=1 td=1n > /dev/null
    meas tran xbase find v($xs[$m]) at=$&lift > /dev/null
    meas tran xpeak max v($xs[$m]) from=$&lift to=11n > /dev/null
    let istat_na = -1e9 * istat
    let boost_mv = 1000 * (xpeak - xbase)
    let start_mv = 1000 * xstart
    let peak_mv  = 1000 * xpeak
    let tnq_ps   = 1e12 * tnq
    let tq_ps    = 1e12 * tq
    echo "$vs[$m]_$names[$k]_istat_na = $&istat_na"
    echo "$vs[$m]_$names[$k]_boost_mv = $&boost_mv"
    echo "$vs[$m]_$names[$k]_start_mv = $&start_mv"
    echo "$vs[$m]_$names[$k]_peak_mv = $&peak_mv"
    echo "$vs[$m]_$names[$k]_tnq_ps = $&tnq_ps"
    echo "$vs[$m]_$names[$k]_tq_ps = $&tq_ps"
    let j = j + 1
  end
  let i = i + 1
end
.endc

.end

mrl_latvbst_1 and mrl_rlatvbst_1 stage study: critical charge of NQ held high, for each stage variant
* ------------------------------------------------------------------------
* qcrit.sp    critical charge of NQ in the stage variants
* ------------------------------------------------------------------------
.include corner.inc
.include stage_variants.spice

* -- Held instances --------------------------------------------------------
* GATE = 0, SLEEP_B = 1 and D = 1, with NQ high and Q low. Each instance has its own strike, a double
* exponential from NQ to VSS at 100 ps (5 ps rise and 50 ps fall constants) whose charge in fC is the
* parameter of its name. The peak current is the charge over the difference of the constants.
Vvdd   vdd   0  {vdd}
Vlo    lo    0  0

.param q_lat_library=1 q_lat_paper=1 q_lat_mpc=1 q_lat_hv_m1=1 q_lat_restorer=1
.param q_ret_library=1 q_ret_paper=1 q_ret_mpc=1 q_ret_hv_m1=1 q_ret_restorer=1

Xlat_library    vdd lo     q_lat_library    vdd 0 vdd  lat_library
Xlat_paper      vdd lo     q_lat_paper      vdd 0 vdd  lat_paper
Xlat_mpc        vdd lo     q_lat_mpc        vdd 0 vdd  lat_mpc
Xlat_hv_m1      vdd lo     q_lat_hv_m1      vdd 0 vdd  lat_hv_m1
Xlat_restorer   vdd lo     q_lat_restorer   vdd 0 vdd  lat_restorer
Xret_library    vdd lo vdd q_ret_library    vdd 0 vdd  ret_library
Xret_paper      vdd lo vdd q_ret_paper      vdd 0 vdd  ret_paper
Xret_mpc        vdd lo vdd q_ret_mpc        vdd 0 vdd  ret_mpc
Xret_hv_m1      vdd lo vdd q_ret_hv_m1      vdd 0 vdd  ret_hv_m1
Xret_restorer   vdd lo vdd q_ret_restorer   vdd 0 vdd  ret_restorer

Ilat_library    xlat_library.nq    0  exp(0 {q_lat_library  * 1e-15 / 45p} 100p 5p 100p 50p)
Ilat_paper      xlat_paper.nq      0  exp(0 {q_lat_paper    * 1e-15 / 45p} 100p 5p 100p 50p)
Ilat_mpc        xlat_mpc.nq        0  exp(0 {q_lat_mpc      * 1e-15 / 45p} 100p 5p 100p 50p)
Ilat_hv_m1      xlat_hv_m1.nq      0  exp(0 {q_lat_hv_m1    * 1e-15 / 45p} 100p 5p 100p 50p)
Ilat_restorer   xlat_restorer.nq   0  exp(0 {q_lat_restorer * 1e-15 / 45p} 100p 5p 100p 50p)
Iret_library    xret_library.nq    0  exp(0 {q_ret_library  * 1e-15 / 45p} 100p 5p 100p 50p)
Iret_paper      xret_paper.nq      0  exp(0 {q_ret_paper    * 1e-15 / 45p} 100p 5p 100p 50p)
Iret_mpc        xret_mpc.nq        0  exp(0 {q_ret_mpc      * 1e-15 / 45p} 100p 5p 100p 50p)
Iret_hv_m1      xret_hv_m1.nq      0  exp(0 {q_ret_hv_m1    * 1e-15 / 45p} 100p 5p 100p 50p)
Iret_restorer   xret_restorer.nq   0  exp(0 {q_ret_restorer * 1e-15 / 45p} 100p 5p 100p 50p)

Cq_lat_library    q_lat_library    0  5f
Cq_lat_paper      q_lat_paper      0  5f
Cq_lat_mpc        q_lat_mpc        0  5f
Cq_lat_hv_m1      q_lat_hv_m1      0  5f
Cq_lat_restorer   q_lat_restorer   0  5f
Cq_ret_library    q_ret_library    0  5f
Cq_ret_paper      q_ret_paper      0  5f
Cq_ret_mpc        q_ret_mpc        0  5f
Cq_ret_hv_m1      q_ret_hv_m1      0  5f
Cq_ret_restorer   q_ret_restorer   0  5f

* -- Guesses ---------------------------------------------------------------
* The held state is one of two, so op gets N1, NQ and N2.
.nodeset v(xlat_library.n1)=0  v(xlat_library.nq)={vdd}  v(xlat_library.n2)=0
.nodeset v(xlat_paper.n1)=0    v(xlat_paper.nq)={vdd}    v(xlat_paper.n2)=0
.nodeset v(xlat_mpc.n1)=0      v(xlat_mpc.nq)={vdd}      v(xlat_mpc.n2)=0
.nodeset v(xlat_hv_m1.n1)=0    v(xlat_hv_m1.nq)={vdd}    v(xlat_hv_m1.n2)=0
.nodeset v(xlat_restorer.n1)=0 v(xlat_restorer.nq)={vdd} v(xlat_restorer.n2)=0
.nodeset v(xret_library.n1)=0  v(xret_library.nq)={vdd}  v(xret_library.n2)=0
.nodeset v(xret_paper.n1)=0    v(xret_paper.nq)={vdd}    v(xret_paper.n2)=0
.nodeset v(xret_mpc.n1)=0      v(xret_mpc.nq)={vdd}      v(xret_mpc.n2)=0
.nodeset v(xret_hv_m1.n1)=0    v(xret_hv_m1.nq)={vdd}    v(xret_hv_m1.n2)=0
.nodeset v(xret_restorer.n1)=0 v(xret_restorer.nq)={vdd} v(xret_restorer.n2)=0

* -- Bisection and figures -------------------------------------------------
.control
set tags = ( lat_library lat_paper lat_mpc lat_hv_m1 lat_restorer ret_library ret_paper ret_mpc ret_hv_m1 ret_restorer )

* Bisection state in fC
* It is made before the first analysis, so that it lives in the constants plot, which every later
* analysis sees.
foreach t $tags
  let lo_{$t} = 0.1
  let hi_{$t} = 100
end
let step = 0

* Bracket, no upset at its low end
foreach t $tags
  let charge = lo_{$t}
  alterparam q_{$t} = $&charge
end
reset
tran 1p 5n 0 2p
let half = v(vdd)[0] / 2
let last = length(time) - 1
foreach t $tags
  let q_end = v(q_{$t})[last]
  if q_end gt half
    echo "Error: qcrit: {$t} is upset at the low end of the bracket"
  end
end

* Bracket, upset at its high end
foreach t $tags
  let charge = hi_{$t}
  alterparam q_{$t} = $&charge
end
reset
tran 1p 5n 0 2p
let half = v(vdd)[0] / 2
let last = length(time) - 1
foreach t $tags
  let q_end = v(q_{$t})[last]
  if q_end le half
    echo "Error: qcrit: {$t} is not upset at the high end of the bracket"
  end
end

* Geometric bisection, 12 steps, to within 0.2%
while step lt 12
  foreach t $tags
    let charge = sqrt(lo_{$t} * hi_{$t})
    alterparam q_{$t} = $&charge
  end
  reset
  tran 1p 5n 0 2p
  let half = v(vdd)[0] / 2
  let last = length(time) - 1
  foreach t $tags
    let charge = sqrt(lo_{$t} * hi_{$t})
    let q_end = v(q_{$t})[last]
    if q_end gt half
      let hi_{$t} = charge
    else
      let lo_{$t} = charge
    end
  end
  let step = step + 1
end

foreach t $tags
  let qcrit_fc = sqrt(lo_{$t} * hi_{$t})
  echo "{$t}_qcrit_fc = $&qcrit_fc"
end
.endc

.end

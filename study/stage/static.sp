mrl_latvbst_1 and mrl_rlatvbst_1 stage study: supply current of each stored state, for each stage variant
* ------------------------------------------------------------------------
* static.sp    static current of the stage variants
* ------------------------------------------------------------------------
.include corner.inc
.include stage_variants.spice

* -- Latch in both states --------------------------------------------------
* GATE = 1 and SLEEP_B = 1, so that D sets the state. The instance X1 holds D = 1 (NQ low) and X0
* holds D = 0 (NQ high), each with its own source for VDD and VDDC. The parameter variant picks the
* instances, by their place in the list tags below.
.param variant=1
Vhi    hi    0  {vdd}
Vs1    s1    0  {vdd}
Vs0    s0    0  {vdd}

.if (variant == 1)
X1     hi hi     q1  s1 0 s1  lat_library
X0     0  hi     q0  s0 0 s0  lat_library
.elseif (variant == 2)
X1     hi hi     q1  s1 0 s1  lat_paper
X0     0  hi     q0  s0 0 s0  lat_paper
.elseif (variant == 3)
X1     hi hi     q1  s1 0 s1  lat_mpc
X0     0  hi     q0  s0 0 s0  lat_mpc
.elseif (variant == 4)
X1     hi hi     q1  s1 0 s1  lat_hv_m1
X0     0  hi     q0  s0 0 s0  lat_hv_m1
.elseif (variant == 5)
X1     hi hi     q1  s1 0 s1  lat_restorer
X0     0  hi     q0  s0 0 s0  lat_restorer
.elseif (variant == 6)
X1     hi hi hi  q1  s1 0 s1  ret_library
X0     0  hi hi  q0  s0 0 s0  ret_library
.elseif (variant == 7)
X1     hi hi hi  q1  s1 0 s1  ret_paper
X0     0  hi hi  q0  s0 0 s0  ret_paper
.elseif (variant == 8)
X1     hi hi hi  q1  s1 0 s1  ret_mpc
X0     0  hi hi  q0  s0 0 s0  ret_mpc
.elseif (variant == 9)
X1     hi hi hi  q1  s1 0 s1  ret_hv_m1
X0     0  hi hi  q0  s0 0 s0  ret_hv_m1
.elseif (variant == 10)
X1     hi hi hi  q1  s1 0 s1  ret_restorer
X0     0  hi hi  q0  s0 0 s0  ret_restorer
.endif

* N1, NQ and N2 of each state, without which op at ss 1.08 V -40 C needs source stepping
.nodeset v(x1.n1)={vdd} v(x1.nq)=0     v(x1.n2)={vdd}
.nodeset v(x0.n1)=0     v(x0.nq)={vdd} v(x0.n2)=0

* -- Operating points and figures ------------------------------------------
.control
* Each variant runs in a circuit of its own, because op of all twenty instances together found no
* solution at ss 1.08 V -40 C.
set tags = ( lat_library lat_paper lat_mpc lat_hv_m1 lat_restorer ret_library ret_paper ret_mpc ret_hv_m1 ret_restorer )
let k = 1
while k le 10
  set t = $tags[$&k]
  alterparam variant = $&k
  reset
  op
  let static_na_1 = -1e9 * i(vs1)
  let static_na_0 = -1e9 * i(vs0)
  echo "{$t}_static_na_1 = $&static_na_1"
  echo "{$t}_static_na_0 = $&static_na_0"

  * Q shows that D set each state.
  let top = v(hi)
  let q_1 = v(q1)
  let q_0 = v(q0)
  if q_1 lt 0.9 * top or q_0 gt 0.1 * top
    echo "Error: {$t} did not settle in both states"
  end
  let k = k + 1
end
.endc

.end

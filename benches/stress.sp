mosretainlatch stress: terminal-pair voltages of the VB-ST latches through their switching sequences
* ------------------------------------------------------------------------
* stress.sp    switching sequences of the two VB-ST latches
* ------------------------------------------------------------------------

* Stand-alone default, which signoff overrides at each corner
.param vdd=1.2

* -- Supply and inputs -----------------------------------------------------
* Every event is at 1 ns, except the second D edge at 6 ns. X peaks within 5 ns of the first edges at
* ss and at 125 C. After the second edge it creeps up for tens of ns, still well below the peak of
* d_fall at 60 ns, so the window ends at 16 ns. The value at 0 s of each source sets the state that
* op finds.
Vvdd          vdd          0  {vdd}
Vhigh         high         0  {vdd}
Vlow          low          0  0
Vd_fall       d_fall       0  pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vd_pulse      d_pulse      0  pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
Vgate_rise    gate_rise    0  pwl(0 0 1n 0 1.05n {vdd})
Vgate_fall    gate_fall    0  pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vsleep_rise   sleep_rise   0  pwl(0 0 1n 0 1.05n {vdd})
Vsleep_fall   sleep_fall   0  pwl(0 {vdd} 1n {vdd} 1.05n 0)

* -- mrl_latvbst_1 sequences -----------------------------------------------
* Each instance starts from a guess of N1, NQ and N2 alone, as in the hold bench, to avoid the
* metastable point. The instances whose D sets the state get a guess as well, because op then
* converges without gmin stepping, which drops the guesses and lets a held 0 fall to 1.
Xvbst_d_fall        d_fall   high       q_vbst_d_fall          vdd 0 vdd mrl_latvbst_1
.nodeset v(xvbst_d_fall.n1)={vdd} v(xvbst_d_fall.nq)=0 v(xvbst_d_fall.n2)={vdd}
Xvbst_d_pulse       d_pulse  high       q_vbst_d_pulse         vdd 0 vdd mrl_latvbst_1
.nodeset v(xvbst_d_pulse.n1)=0 v(xvbst_d_pulse.nq)={vdd} v(xvbst_d_pulse.n2)=0
Xvbst_gate_rise_1   low      gate_rise  q_vbst_gate_rise_1     vdd 0 vdd mrl_latvbst_1
.nodeset v(xvbst_gate_rise_1.n1)={vdd} v(xvbst_gate_rise_1.nq)=0 v(xvbst_gate_rise_1.n2)={vdd}
Xvbst_gate_rise_0   high     gate_rise  q_vbst_gate_rise_0     vdd 0 vdd mrl_latvbst_1
.nodeset v(xvbst_gate_rise_0.n1)=0 v(xvbst_gate_rise_0.nq)={vdd} v(xvbst_gate_rise_0.n2)=0
Xvbst_gate_fall_1   high     gate_fall  q_vbst_gate_fall_1     vdd 0 vdd mrl_latvbst_1
.nodeset v(xvbst_gate_fall_1.n1)={vdd} v(xvbst_gate_fall_1.nq)=0 v(xvbst_gate_fall_1.n2)={vdd}
Xvbst_gate_fall_0   low      gate_fall  q_vbst_gate_fall_0     vdd 0 vdd mrl_latvbst_1
.nodeset v(xvbst_gate_fall_0.n1)=0 v(xvbst_gate_fall_0.nq)={vdd} v(xvbst_gate_fall_0.n2)=0

* -- mrl_rlatvbst_1 sequences ----------------------------------------------
Xret_d_fall         d_fall   high       high        q_ret_d_fall           vdd 0 vdd mrl_rlatvbst_1
.nodeset v(xret_d_fall.n1)={vdd} v(xret_d_fall.nq)=0 v(xret_d_fall.n2)={vdd}
Xret_d_pulse        d_pulse  high       high        q_ret_d_pulse          vdd 0 vdd mrl_rlatvbst_1
.nodeset v(xret_d_pulse.n1)=0 v(xret_d_pulse.nq)={vdd} v(xret_d_pulse.n2)=0
Xret_gate_rise_1    low      gate_rise  high        q_ret_gate_rise_1      vdd 0 vdd mrl_rlatvbst_1
.nodeset v(xret_gate_rise_1.n1)={vdd} v(xret_gate_rise_1.nq)=0 v(xret_gate_rise_1.n2)={vdd}
Xret_gate_rise_0    high     gate_rise  high        q_ret_gate_rise_0      vdd 0 vdd mrl_rlatvbst_1
.nodeset v(xret_gate_rise_0.n1)=0 v(xret_gate_rise_0.nq)={vdd} v(xret_gate_rise_0.n2)=0
Xret_gate_fall_1    high     gate_fall  high        q_ret_gate_fall_1      vdd 0 vdd mrl_rlatvbst_1
.nodeset v(xret_gate_fall_1.n1)={vdd} v(xret_gate_fall_1.nq)=0 v(xret_gate_fall_1.n2)={vdd}
Xret_gate_fall_0    low      gate_fall  high        q_ret_gate_fall_0      vdd 0 vdd mrl_rlatvbst_1
.nodeset v(xret_gate_fall_0.n1)=0 v(xret_gate_fall_0.nq)={vdd} v(xret_gate_fall_0.n2)=0
Xret_sleep_rise_1   low      high       sleep_rise  q_ret_sleep_rise_1     vdd 0 vdd mrl_rlatvbst_1
.nodeset v(xret_sleep_rise_1.n1)={vdd} v(xret_sleep_rise_1.nq)=0 v(xret_sleep_rise_1.n2)={vdd}
Xret_sleep_rise_0   high     high       sleep_rise  q_ret_sleep_rise_0     vdd 0 vdd mrl_rlatvbst_1
.nodeset v(xret_sleep_rise_0.n1)=0 v(xret_sleep_rise_0.nq)={vdd} v(xret_sleep_rise_0.n2)=0
Xret_sleep_fall_1   high     high       sleep_fall  q_ret_sleep_fall_1     vdd 0 vdd mrl_rlatvbst_1
.nodeset v(xret_sleep_fall_1.n1)={vdd} v(xret_sleep_fall_1.nq)=0 v(xret_sleep_fall_1.n2)={vdd}
Xret_sleep_fall_0   low      high       sleep_fall  q_ret_sleep_fall_0     vdd 0 vdd mrl_rlatvbst_1
.nodeset v(xret_sleep_fall_0.n1)=0 v(xret_sleep_fall_0.nq)={vdd} v(xret_sleep_fall_0.n2)=0

* -- Output loads ----------------------------------------------------------
Cvbst_d_fall         q_vbst_d_fall         0  5f
Cvbst_d_pulse        q_vbst_d_pulse        0  5f
Cvbst_gate_rise_1    q_vbst_gate_rise_1    0  5f
Cvbst_gate_rise_0    q_vbst_gate_rise_0    0  5f
Cvbst_gate_fall_1    q_vbst_gate_fall_1    0  5f
Cvbst_gate_fall_0    q_vbst_gate_fall_0    0  5f
Cret_d_fall          q_ret_d_fall          0  5f
Cret_d_pulse         q_ret_d_pulse         0  5f
Cret_gate_rise_1     q_ret_gate_rise_1     0  5f
Cret_gate_rise_0     q_ret_gate_rise_0     0  5f
Cret_gate_fall_1     q_ret_gate_fall_1     0  5f
Cret_gate_fall_0     q_ret_gate_fall_0     0  5f
Cret_sleep_rise_1    q_ret_sleep_rise_1    0  5f
Cret_sleep_rise_0    q_ret_sleep_rise_0    0  5f
Cret_sleep_fall_1    q_ret_sleep_fall_1    0  5f
Cret_sleep_fall_0    q_ret_sleep_fall_0    0  5f

* -- Transient and waveforms -----------------------------------------------
.control
tran 10p 16n 0 10p

* Start and end states
* Q at 0 s is the state that op found, and Q at the end is the state that the sequence wrote.
let last = length(time) - 1
let seq_ok = 1
foreach q q_vbst_d_fall q_vbst_gate_rise_1 q_vbst_gate_fall_1 q_ret_d_fall q_ret_gate_rise_1 q_ret_gate_fall_1 q_ret_sleep_rise_1 q_ret_sleep_fall_1
  let seq_ok = seq_ok and (v($q)[0] ge 0.9 * v(vdd)[0])
end
foreach q q_vbst_d_pulse q_vbst_gate_rise_0 q_vbst_gate_fall_0 q_ret_d_pulse q_ret_gate_rise_0 q_ret_gate_fall_0 q_ret_sleep_rise_0 q_ret_sleep_fall_0
  let seq_ok = seq_ok and (v($q)[0] le 0.1 * v(vdd)[0])
end
foreach q q_vbst_gate_rise_0 q_vbst_gate_fall_1 q_ret_gate_rise_0 q_ret_gate_fall_1 q_ret_sleep_rise_0 q_ret_sleep_fall_1
  let seq_ok = seq_ok and (v($q)[$&last] ge 0.9 * v(vdd)[0])
end
foreach q q_vbst_d_fall q_vbst_d_pulse q_vbst_gate_rise_1 q_vbst_gate_fall_0 q_ret_d_fall q_ret_d_pulse q_ret_gate_rise_1 q_ret_gate_fall_0 q_ret_sleep_rise_1 q_ret_sleep_fall_0
  let seq_ok = seq_ok and (v($q)[$&last] le 0.1 * v(vdd)[0])
end
print seq_ok

* Node voltages for benches/stress.py
* The file is written only when every sequence ran as planned, so that benches/stress.py fails on
* its absence rather than judge the wrong sequence.
if seq_ok
  set filetype=ascii
  write stress.raw
else
  echo "stress: a sequence did not start or end in its state, stress.raw not written"
end
.endc

.end

* run at tt, 1.32 V, 25 C
* ------------------------------------------------------------------------
* run.sp    instances of the two small cells
* ------------------------------------------------------------------------
.include cells.spice
Vvdd  vdd  0  1.32
Xa    d  gate          q_a  vdd  0  vdd  mrl_latvbst_1
Xb    d  gate          q_b  vdd  0  vdd  mrl_latvbst_1
Xc    d  gate  sleep_b q_c  vdd  0  vdd  mrl_rlatvbst_1
.control
tran 10p 2n
.endc
.end

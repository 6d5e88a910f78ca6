study runner test: an RC step, whose 50% delay is R*C*ln 2 = 0.693 ns
* ------------------------------------------------------------------------
* rc.sp    RC step for the study runner
* ------------------------------------------------------------------------
.include corner.inc
V1 in 0 pulse(0 {vdd} 1n 1p 1p 10n 20n)
R1 in out 1k
C1 out 0 1p
.tran 1p 6n 0 5p
.meas tran t50 trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.end

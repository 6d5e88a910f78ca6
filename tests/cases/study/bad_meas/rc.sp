study runner test: a measure that never triggers, which must fail the run
* ------------------------------------------------------------------------
* rc.sp    measure that never triggers
* ------------------------------------------------------------------------
.include corner.inc
V1 in 0 0
R1 in out 1k
C1 out 0 1p
.tran 1p 2n
.meas tran t50 trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.end

study runner test: an RC step whose resistor prepare.tcl writes; 50% delay R*C*ln 2 = 1.386 ns
* ------------------------------------------------------------------------
* rc.sp    RC step with a prepared resistor
* ------------------------------------------------------------------------
.include corner.inc
V1 in 0 pulse(0 {vdd} 1n 1p 1p 10n 20n)
.include r.inc
C1 out 0 1p
.tran 1p 8n 0 5p
.meas tran t50 trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.end

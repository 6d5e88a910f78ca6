latch switching threshold of I1 and transfer of D to Q, GATE = 1, D rising and falling
* ------------------------------------------------------------------------
* vm.sp    switching threshold of I1, D ramped both ways
* ------------------------------------------------------------------------
.include corner.inc
.include dut.inc

* With GATE = 1, TG1 passes D to N1 and TG2 is off, so NQ against D is the transfer curve of I1.
* D is ramped up and down in 1 us each, because a DC sweep failed in gmin stepping at the Schmitt
* trigger's jump, and the source stepping that followed could land on either branch.
Vvdd   vdd   0  {vdd}
Vvddc  vddc  0  {vdd}
Vgate  gate  0  {vdd}
Vd     d     0  pwl(0 0 1u {vdd} 2u 0)
Xdut   d gate q vdd 0 vddc dut
.tran 0.1n 2u 0 1n

* Rising crossings, then falling
.meas tran vm_i1 find v(d) when v(xdut.xcell.nq)=v(xdut.xcell.n1) cross=1
.meas tran d_at_q_half find v(d) when v(q)={vdd/2} cross=1
.meas tran vm_i1_fall find v(d) when v(xdut.xcell.nq)=v(xdut.xcell.n1) cross=2
.meas tran d_at_q_half_fall find v(d) when v(q)={vdd/2} cross=2
.end

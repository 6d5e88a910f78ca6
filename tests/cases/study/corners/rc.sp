study runner test: the supply of each corner, read back from the source that holds it
* ------------------------------------------------------------------------
* rc.sp    supply read back at each corner
* ------------------------------------------------------------------------
.include corner.inc
V1 in 0 {vdd}
R1 in 0 1k
.control
op
let vtop = v(in)
print vtop
.endc
.end

study runner test: a deck that includes a netlist that is not there, which must fail the run
* ------------------------------------------------------------------------
* rc.sp    include of a missing netlist
* ------------------------------------------------------------------------
.include corner.inc
.include no_such_cell.spice
V1 in 0 {vdd}
R1 in 0 1k
.op
.end

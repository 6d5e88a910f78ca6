# ------------------------------------------------------------------------
# ports_order.tcl    test cell with its ports out of order
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. .. magic mrl.tcl]
mrl::begin ports_order 1 CORE {VDD VSS VDDC}
set mrl::ports {VSS VDD VDDC}
mrl::finish

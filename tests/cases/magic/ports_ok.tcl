# ------------------------------------------------------------------------
# ports_ok.tcl    test cell with its ports in order
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. .. magic mrl.tcl]
mrl::begin ports_ok 1 CORE {VDD VSS VDDC}
mrl::finish

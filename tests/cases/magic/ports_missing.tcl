# ------------------------------------------------------------------------
# ports_missing.tcl    test cell with port A unlabelled
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. .. magic mrl.tcl]
mrl::begin ports_missing 1 CORE {VDD VSS VDDC A}
mrl::finish

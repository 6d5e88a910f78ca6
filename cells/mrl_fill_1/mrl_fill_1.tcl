# ------------------------------------------------------------------------
# mrl_fill_1.tcl    one-site filler layout
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

mrl::begin mrl_fill_1 1 "CORE SPACER" {VDD VSS VDDC}
mrl::finish

# ------------------------------------------------------------------------
# pin_stranger.tcl    test cell with a pin that is no port
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. .. magic mrl.tcl]
mrl::begin pin_stranger 1 CORE {VDD VSS VDDC}
mrl::rect m1 0.16 1.30 0.32 1.60
mrl::pin Z m1 0.16 1.30 0.32 1.60 input signal
mrl::finish

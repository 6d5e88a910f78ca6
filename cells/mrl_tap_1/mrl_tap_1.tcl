# ------------------------------------------------------------------------
# mrl_tap_1.tcl    well tap layout
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

mrl::begin mrl_tap_1 3 "CORE WELLTAP" {VDD VSS VDDC}
set x    [expr {1.5 * $mrl::t::site_w}]
set half [expr {$mrl::t::cont / 2.0 + $mrl::t::act_cont}]

# Substrate tie to VSS
set y1 0.30
set y2 1.00
mrl::rect psd [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
mrl::dcont psc $x [expr {$y1 + $mrl::t::act_cont}] [expr {$y2 - $mrl::t::act_cont}]
mrl::rect m1 [expr {$x - $mrl::t::cont / 2.0}] 0 [expr {$x + $mrl::t::cont / 2.0}] $y2
set s $mrl::t::psd_ptap
mrl::psd_island [expr {$x - $half - $s}] [expr {$y1 - $s}] [expr {$x + $half + $s}] [expr {$y2 + $s}]

# NWell tie to VDDC
# The N+ Activ starts NW.e (0.24) inside the well edge.
set y1 [expr {$mrl::t::well_y + 0.24}]
set y2 2.95
mrl::rect nsd [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
mrl::dcont nsc $x [expr {$y1 + $mrl::t::act_cont}] [expr {$y2 - $mrl::t::act_cont}]
mrl::via1 $x $mrl::t::vddc_y v h
set s $mrl::t::psd_ntap
mrl::psd_hole [expr {$x - $half - $s}] $mrl::t::well_y [expr {$x + $half + $s}] [expr {$y2 + $s}]

mrl::finish

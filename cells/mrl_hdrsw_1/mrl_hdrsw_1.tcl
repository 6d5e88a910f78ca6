# ------------------------------------------------------------------------
# mrl_hdrsw_1.tcl    header power switch layout
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

# -- Numbers ---------------------------------------------------------------

# The finger count must stay even, so that both end columns are VDDC sources.
set fingers 8
set pitch   $mrl::t::pitch_contacted
set ac      [expr {$mrl::t::act_cont + $mrl::t::cont / 2.0}]                            ;# Activ end to contact centre, 0.15
set pc      [expr {$mrl::t::cont_gate + $mrl::t::cont / 2.0 + $mrl::t::gate_l / 2.0}]  ;# contact to gate centre, 0.255

# Sites for the Activ and half of Act.b on each side (4.38 + 0.21 um in 10 sites, 4.80 um). The
# 1e-9 tolerance keeps a length that fills whole sites from taking one more.
set length [expr {2 * $ac + $fingers * $pitch}]
set sites  [expr {int(ceil(($length + $mrl::t::act_space) / $mrl::t::site_w - 1e-9))}]
mrl::begin_double mrl_hdrsw_1 $sites CORE {SLEEP VDD VSS VDDC}
set x_first [expr {($mrl::width - $length) / 2.0 + $ac}]

# Activ over the whole PMOS window
set p1 $mrl::t::p2_lo
set p2 $mrl::t::p2_hi
mrl::diff pdiff [expr {$x_first - $ac}] [expr {$x_first - $ac + $length}] $p1 $p2

# Contact areas
# Drain contacts run through the VDD rail. Source contacts stop at dc_hi below it and start at
# sc2_lo above it.
set drain     [list [expr {$p1 + $mrl::t::act_cont}] [expr {$p2 - $mrl::t::act_cont}]]
set source_lo [list [expr {$p1 + $mrl::t::act_cont}] $mrl::t::dc_hi]
set source_hi [list $mrl::t::sc2_lo [expr {$p2 - $mrl::t::act_cont}]]

# SLEEP tracks, mirrored about the VDD rail
set y_lo $mrl::t::gate_n_y
set y_hi [expr {round(1000 * ($mrl::t::site2_h - $y_lo)) / 1000.0}]

# -- Fingers ---------------------------------------------------------------

set gates {}
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$x_first + $k * $pitch}]
    if {$k % 2 == 0} {
        # Source on VDDC, a Via1 onto each band
        mrl::dcont pdc $x {*}$source_lo
        mrl::dcont pdc $x {*}$source_hi
        mrl::via1 $x $mrl::t::vddc_y v h
        mrl::via1 $x $mrl::t::vddc2_y v h
    } else {
        # Drain on VDD
        mrl::dcont pdc $x {*}$drain
    }
    if {$k < $fingers} {
        set g [expr {$x + $pc}]
        lappend gates $g
        mrl::gate $g $y_lo $y_hi
        mrl::pcont $g $y_lo h
        mrl::pcont $g $y_hi h
    }
}

# -- SLEEP -----------------------------------------------------------------

# A GatPoly bar and a Metal1 pin in each half. The two halves are joined only through the gates.
set pad [expr {$mrl::t::cont / 2.0 + $mrl::t::poly_cont}]
set m1  [expr {$mrl::t::cont / 2.0}]
set end [expr {$m1 + $mrl::t::m1_end}]
set g1  [lindex $gates 0]
set g2  [lindex $gates end]
foreach y [list $y_lo $y_hi] {
    mrl::rect poly $g1 [expr {$y - $pad}] $g2 [expr {$y + $pad}]
    mrl::rect m1 [expr {$g1 - $end}] [expr {$y - $m1}] [expr {$g2 + $end}] [expr {$y + $m1}]
    mrl::pin SLEEP m1 [expr {$g1 - $end}] [expr {$y - $m1}] [expr {$g2 + $end}] [expr {$y + $m1}] input signal
}

mrl::finish

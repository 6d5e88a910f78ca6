# ------------------------------------------------------------------------
# mrl_latref_1.tcl    reference latch layout
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

mrl::begin mrl_latref_1 10 CORE {D GATE Q VDD VSS VDDC}

# -- Numbers ---------------------------------------------------------------

mrl::row_numbers

# Column positions
# x_vss0 = 0.265 leaves the Activ 0.115 from the left edge and 0.11 from the right, over half Act.b
# (0.105). D stands 0.705 right of GATEB, more than the 0.555 that GATEB's poly contact and a Via1
# pad on D need, to put Q (x = 3.52) 0.08 from the Metal2 track at 3.60.
set x_vss0 0.265
set g_i0   [expr {$x_vss0 + $pc}]
set x_gb   [expr {$g_i0 + $pc}]
set x_d    [expr {$x_gb + 0.705}]
set g_a    [expr {$x_d + $pc}]
set x_n1   [expr {$g_a + $pc}]
set g_b    [expr {$x_n1 + $pc}]
set x_n2   [expr {$g_b + $pc}]
set g_i3   [expr {$x_n2 + $pc}]
set x_vss  [expr {$g_i3 + $pc}]
set g_i2   [expr {$x_vss + $pc}]
set x_q    [expr {$g_i2 + $pc}]
set x_nq   [expr {$x_q + 2 * $ac + $mrl::t::act_space}]
set g_i1   [expr {$x_nq + $pc}]
set x_vss1 [expr {$g_i1 + $pc}]

# Off-centre poly contacts
# Each pad keeps Gat.b from the gate beside it, I0's for GATEB (0.14 right of its column) and I1's
# for NQ.
set x_gbc [expr {$g_i0 + $gl2 + $mrl::t::gate_space + $pad}]
set x_nqc [expr {$g_i1 - $gl2 - $mrl::t::gate_space - $pad}]

# Heights between the rows
set y_gate 1.10     ;# GATE run from I0 to TG1's NMOS gate
set y_pin  1.47     ;# GATE pin contact
set y_lo   1.02     ;# GATEB contact on TG2's NMOS gate
set y_jog  1.42     ;# GATE jog from TG1's NMOS gate to TG2's PMOS gate
set y_hi   1.82     ;# GATEB contacts on TG1's PMOS gate and beside I0's drain, GatPoly between
set y_step 1.42     ;# GATEB Metal1 step between the two TG contacts
set y_nq   1.42     ;# NQ GatPoly from I3's gate to its contact
set y_n1g  1.42     ;# N1 contact on I1's gate
set y_n1lo 0.53     ;# N1 Metal2 through the NMOS row
set y_n1hi 2.24     ;# N1 Via1 on the PMOS contact, below the VDDC band
set pin_lo 0.97     ;# GATE pin Metal1, M1.b above I0's VSS strap (0.78)
set pin_hi 1.97

# -- Procedures ------------------------------------------------------------

# Poly contact at (x, y) with GatPoly across to the gates at x1 and x2 (x1 <= x2). The GatPoly
# fills the pad's height so that no notch is left under Gat.b.
proc gate_contact {x y x1 x2 dir} {
    set pad [expr {$mrl::t::cont / 2.0 + $mrl::t::poly_cont}]
    mrl::rect poly $x1 [expr {$y - $pad}] $x2 [expr {$y + $pad}]
    mrl::pcont $x $y $dir
}

# -- Activ -----------------------------------------------------------------

foreach {left right} [list $x_vss0 $x_gb $x_d $x_q $x_nq $x_vss1] {
    mrl::diff ndiff [expr {$left - $ac}] [expr {$right + $ac}] $n1 $n2
    mrl::diff pdiff [expr {$left - $ac}] [expr {$right + $ac}] $p1 $p2
}

# -- Gates -----------------------------------------------------------------

# Gates through both rows
set bottom [expr {$n1 - $mrl::t::poly_end}]
set top    [expr {$p2 + $mrl::t::poly_end}]
foreach g [list $g_i0 $g_i3 $g_i2 $g_i1] {
    mrl::gate $g $bottom $top
}

# -- Supplies and drains ---------------------------------------------------

# Supply straps
foreach x [list $x_vss0 $x_vss $x_vss1] {
    mrl::strap $x 1 $ns
    mrl::strap $x 0 $ps
}

# Drain strips for GATEB, D, N2, Q and NQ
foreach x [list $x_gb $x_d $x_n2 $x_q $x_nq] {
    mrl::strip $x $nd $pd
}

# -- Transmission gates ----------------------------------------------------

# GATE
# The pin's poly contact stands over I0's VSS column, where the gap between the rows holds no other
# Metal1.
mrl::gate $g_a $bottom [expr {$y_jog + $gl2}]
mrl::gate $g_b [expr {$y_jog - $gl2}] $top
mrl::wire poly [list $g_i0 $y_gate $g_a $y_gate]
mrl::wire poly [list $g_a $y_jog $g_b $y_jog]
gate_contact $x_vss0 $y_pin $x_vss0 $g_i0 v
mrl::rect m1 [expr {$x_vss0 - $w}] $pin_lo [expr {$x_vss0 + $w}] $pin_hi
mrl::pin GATE m1 [expr {$x_vss0 - $w}] $pin_lo [expr {$x_vss0 + $w}] $pin_hi input signal

# GATEB
# TG1's PMOS gate takes GATEB in GatPoly under D's column, so that no Metal2 crosses D or GATE.
mrl::gateb_step $x_n1 $g_a $g_b $bottom $top $y_lo $y_hi $y_step
mrl::pcont $x_gbc $y_hi h
mrl::wire poly [list $x_gbc $y_hi $g_a $y_hi]

# N1
# The two contacts join on Metal2 over their own column, which then crosses Q once, in the NMOS
# row, to a poly contact on I1's gate over I1's source column.
mrl::n1_column $x_n1 $pd $y_n1lo $y_n1hi
mrl::rect poly $g_i1 [expr {$y_n1g - $pad}] $x_vss1 [expr {$y_n1g + $pad}]
mrl::pcont $x_vss1 $y_n1g h
mrl::via1 $x_vss1 $y_n1g h v
mrl::rect m1 [expr {$x_vss1 - 0.145}] [expr {$y_n1g - 0.16}] [expr {$x_vss1 + 0.145}] [expr {$y_n1g + 0.16}]
mrl::wire m2 [list $x_n1 $y_n1hi $x_n1 $y_n1lo $x_vss1 $y_n1lo $x_vss1 $y_n1g]

# -- NQ --------------------------------------------------------------------

# GatPoly runs from I3's gate through I2's and under Q's column to a poly contact tied to I1's
# drain. The contact keeps M1.b to a Via1 pad on Q (0.37 - 0.08 - 0.105 = 0.185).
mrl::wire poly [list $g_i3 $y_nq $x_nqc $y_nq]
mrl::pcont $x_nqc $y_nq v
mrl::wire m1 [list $x_nqc $y_nq $x_nq $y_nq]

# -- Pins and labels -------------------------------------------------------

mrl::pin D m1 [expr {$x_d - $w}] [lindex $nd 0] [expr {$x_d + $w}] [lindex $pd 1] input signal
mrl::pin Q m1 [expr {$x_q - $w}] [lindex $nd 0] [expr {$x_q + $w}] [lindex $pd 1] output signal
mrl::tag N1 m2 $x_n2 $y_n1lo
mrl::tag NQ m1 $x_nq 1.89
mrl::tag N2 m1 $x_n2 1.89
mrl::tag GATEB m1 $x_gb 1.89

mrl::finish

# ------------------------------------------------------------------------
# mrl_latvbst_1.tcl    VB-ST latch layout
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

mrl::begin mrl_latvbst_1 16 CORE {D GATE Q VDD VSS VDDC}

# -- Numbers ---------------------------------------------------------------

mrl::row_numbers
mrl::long_gate_numbers

# Column positions
set x_q    [expr {$mrl::t::act_space / 2.0 + $ac}]
set g_i2   [expr {$x_q + $pc}]
set x_vss0 [expr {$g_i2 + $pc}]
set g_i0   [expr {$x_vss0 + $pc}]
set x_gb   [expr {$g_i0 + $pc}]
set x_d    [expr {$x_gb + $gap}]
set g_a    [expr {$x_d + $pc}]
set x_n1   [expr {$g_a + $pc}]
set g_b    [expr {$x_n1 + $pc}]
set x_n2   [expr {$g_b + $pc}]
set g_i3   [expr {$x_n2 + $pc}]
set x_vss  [expr {$g_i3 + $pc}]
set g_m5   [expr {$x_vss + $pc}]
set x_y    [expr {$g_m5 + $pc}]
set g_m4   [expr {$x_y + $pc}]
set x_nqa  [expr {$g_m4 + $pc}]
set g_m3   [expr {$x_nqa + $pc_m3}]
set x_nqb  [expr {$g_m3 + $pc_m3}]
set g_m2   [expr {$x_nqb + $pc_m2}]
set x_vdd  [expr {$g_m2 + $pc_m2}]
set g_m1   [expr {$x_vdd + $pc}]
set x_x    [expr {$g_m1 + $pc}]

# M6 on end
# Its gate turns up between X's Activ and its own, Gat.d from each (0.07 + 0.13 + 0.07).
set g_m6   [expr {$x_x + $ac + $gat_d + $gl2}]
set m6_lo  [expr {$g_m6 + $gl2 + $gat_d}]
set m6_hi  [expr {$m6_lo + 0.30}]
set x_m6   [expr {($m6_lo + $m6_hi) / 2.0}]

# M6 contacts and gate
# The Activ ends at the top of the NMOS window (0.81 um tall, 0.42 to 1.23), which keeps Y's Via1
# pad M1.b clear of the VSS rail.
set m6_y1  [expr {$mrl::t::n_hi - 0.81}]
set m6_yc  [list [expr {$m6_y1 + $mrl::t::act_cont}] [expr {$m6_y1 + $mrl::t::act_cont + $mrl::t::cont}]]
set m6_g1  [expr {[lindex $m6_yc 1] + $mrl::t::cont_gate}]
set m6_g2  [expr {$m6_g1 + $mrl::t::gate_l}]
set m6_vc  [list [expr {$m6_g2 + $mrl::t::cont_gate}] [expr {$m6_g2 + $mrl::t::cont_gate + $mrl::t::cont}]]
set m6_y2  [expr {[lindex $m6_vc 1] + $mrl::t::act_cont}]

# M2 neck at the top of the Activ
set m2_w   0.15
set m2_y1  [expr {$n2 - $m2_w}]

# Heights between the rows
set y_gate 1.10     ;# GATE run from I0 to TG1's NMOS gate, and the pin contact
set y_lo   1.02     ;# GATEB contact on TG2's NMOS gate, VDD contact on M1's gate
set y_jog  1.42     ;# GATE jog from TG1's NMOS gate to TG2's PMOS gate
set y_hi   1.82     ;# GATEB contact on TG1's PMOS gate
set y_step 1.42     ;# GATEB Metal1 step between its two contacts
set y_gbp  1.89     ;# GATEB contact beside I0's drain, GatPoly under D
set y_x    1.50     ;# X contact, Gat.b above M1's contact pad
set y_y    0.57     ;# Y Metal2, level with M6's lower contact
set y_n1lo 0.53     ;# N1 Via1 on the NMOS contact
set y_n1b  1.07     ;# N1 Metal2 lower arm, and its contact on the M4-M5 bridge
set y_link 1.35     ;# NQ Metal1 link over M3
set y_nq   1.90     ;# NQ Metal2 over the pins, Mn.b below N1's upper Via1 (2.31 - 0.10 - 0.21 - 0.10)
set y_nq1  1.69     ;# NQ Metal2 right of N1's column, half way between N1's arms
set y_n1hi 2.31     ;# N1 Metal2 upper arm, below the VDDC band (template band-m2)
set y_m6pc 2.00     ;# NQ contact on M6's gate, Gat.b above X's contact pad
set y_bridge [expr {$n2 + $gat_d + $gl2}]                       ;# M4-M5 and M2-M3 bridges, Gat.d above the Activ
set y_xrun   [expr {$y_lo + $pad + $mrl::t::gate_space + $gl2}] ;# X GatPoly to M2's gate, Gat.b above M1's pad

# Off-centre poly contacts
# Each pad keeps Gat.b to the next gate, and each Metal1 keeps M1.b to the next column.
set x_gpc  [expr {$g_i2 + $gl2 + $mrl::t::gate_space + $pad}]         ;# GATE on I0's gate, Gat.b right of I2's
set x_nq2  [expr {$g_i0 - $gl2 - $mrl::t::gate_space - $pad}]         ;# NQ on I2's gate, Gat.b left of I0's
set x_gbpc [expr {$x_d - 2 * $w - $mrl::t::m1_space}]                 ;# GATEB, M1.b left of D's column
set x_m1pc [expr {$x_vdd + 0.14}]                                     ;# VDD on M1's gate, over the VDD column
set x_xpc  [expr {$g_m6 - $gl2 - $mrl::t::gate_space - $pad}]         ;# X, Gat.b left of M6's gate
set x_m6pc [expr {$x_m6 - $w - $mrl::t::m1_space - 0.105}]            ;# NQ on M6's gate, pad M1.b left of M6's VDD strap

# -- Procedures ------------------------------------------------------------

# Metal1 up to the VDD rail
proc to_vdd {x y} {
    set w [expr {$mrl::t::cont / 2.0}]
    mrl::rect m1 [expr {$x - $w}] $y [expr {$x + $w}] $mrl::t::site_h
}

# Metal1 of 0.29 x 0.32 around a Via1 on a poly contact, because the pads alone are under M1.d
# (0.09 um2).
proc via_pad {x y} {
    mrl::rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# Metal1 of 0.21 x 0.43 around a Via1, where the Metal1 beside it leaves the pad no width (M1.d).
proc via_pad_v {x y} {
    mrl::rect m1 [expr {$x - 0.105}] [expr {$y - 0.215}] [expr {$x + 0.105}] [expr {$y + 0.215}]
}

# Poly contact with a Via1, for a gate fed from Metal2
proc gate_via {x y dir {m2dir h}} {
    mrl::pcont $x $y $dir
    mrl::via1 $x $y $dir $m2dir
}

# -- Activ -----------------------------------------------------------------

# I2 and I0
mrl::diff ndiff [expr {$x_q - $ac}] [expr {$x_gb + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_q - $ac}] [expr {$x_gb + $ac}] $p1 $p2

# TG1, TG2, I3 and I1, with M2's neck
set neck1 [expr {$g_m2 - $l_long / 2.0 - $gat_d}]
set neck2 [expr {$g_m2 + $l_long / 2.0 + $gat_d}]
mrl::diff ndiff [expr {$x_d - $ac}] $neck1 $n1 $n2
mrl::diff ndiff $neck1 $neck2 $m2_y1 $n2
mrl::diff ndiff $neck2 [expr {$x_x + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_d - $ac}] [expr {$x_vss + $ac}] $p1 $p2

# M6 on end
mrl::diff ndiff $m6_lo $m6_hi $m6_y1 $m6_y2

# -- Gates -----------------------------------------------------------------

set bottom [expr {$n1 - $cap}]
set top    [expr {$p2 + $cap}]

# I2, I0 and I3 through both rows
foreach g [list $g_i2 $g_i0 $g_i3] {
    mrl::gate $g $bottom $top
}

# M5 and M4, joined above the Activ
mrl::gate $g_m5 $bottom [expr {$y_bridge + $gl2}]
mrl::gate $g_m4 $bottom [expr {$y_bridge + $gl2}]
mrl::wire poly [list $g_m5 $y_bridge $g_m4 $y_bridge]

# M3 and M2, L = 0.50
mrl::gate $g_m3 $bottom [expr {$y_bridge + $gl2}] $l_long
mrl::gate $g_m2 [expr {$m2_y1 - $cap}] [expr {$y_bridge + $gl2}] $l_long

# M1, up into its poly contact
mrl::gate $g_m1 $bottom $y_lo

# M6, turned up to NQ's poly contact
mrl::rect poly [expr {$g_m6 - $gl2}] $m6_g1 [expr {$m6_hi + $cap}] $m6_g2
mrl::wire poly [list $g_m6 [expr {$m6_g1 + $gl2}] $g_m6 $y_m6pc]

# -- Supplies --------------------------------------------------------------

# Straps of I2 and I0, and of I3 and M5
foreach x [list $x_vss0 $x_vss] {
    mrl::strap $x 1 $ns
    mrl::strap $x 0 $ps
}

# M2 and M1 drain column to VDD
mrl::dcont ndc $x_vdd {*}$nd
to_vdd $x_vdd [lindex $nd 0]

# M1 gate contact, shifted right into the strap
mrl::pcont $x_m1pc $y_lo v

# M6 drain to VDD
mrl::dcont ndc $x_m6 {*}$m6_vc
to_vdd $x_m6 [expr {[lindex $m6_vc 0] - $mrl::t::m1_end}]

# -- Drains through both rows ----------------------------------------------

foreach x [list $x_q $x_gb $x_d $x_n2] {
    mrl::strip $x $nd $pd
}

# -- X ---------------------------------------------------------------------

# M1 source to M2 and M3 gates
# X is kept short and its GatPoly narrow, because its parasitic capacitance divides the bootstrap
# that M3 gives it. The poly contact sits left of X's column, Gat.b clear of M6's gate.
mrl::dcont ndc $x_x {*}$nd
mrl::rect m1 [expr {$x_x - $w}] [lindex $nd 0] [expr {$x_x + $w}] [expr {$y_x + $w}]
mrl::pcont $x_xpc $y_x h
set x_xup [expr {$g_m2 + $l_long / 2.0 - $gl2}]
mrl::wire poly [list $x_xpc $y_xrun $x_xup $y_xrun $x_xup $y_bridge]
# This bridge is M3's only link to X. Two fault patches under tests/faults edit these lines.
mrl::wire poly [list $g_m2 $y_bridge $g_m3 $y_bridge]

# -- NQ --------------------------------------------------------------------

# M3 source and drain, linked over M3's gate
mrl::dcont ndc $x_nqa {*}$nd
mrl::dcont ndc $x_nqb {*}$nd
mrl::wire m1 [list $x_nqa [lindex $nd 1] $x_nqa $y_link $x_nqb $y_link $x_nqb [lindex $nd 1]]

# Via1 onto NQ's Metal2
# Above the link the column is as wide as the Via1's pad, which leaves no notch (M1.b).
mrl::rect m1 [expr {$x_nqa - 0.105}] $y_link [expr {$x_nqa + 0.105}] $y_nq1
mrl::via1 $x_nqa $y_nq1 v h

# I2 gate
# The Metal1 pad is long because Q's column and the GATE pin leave it no width.
gate_via $x_nq2 $y_nq v
via_pad_v $x_nq2 $y_nq

# I3 gate
# M5's gate ends low, at the N1 bridge, so that this pad keeps Gat.b to it.
mrl::rect poly $g_i3 [expr {$y_nq1 - $pad}] $x_vss [expr {$y_nq1 + $pad}]
gate_via $x_vss $y_nq1 h
via_pad $x_vss $y_nq1

# M6 gate
# The Metal2 pad is as wide as the Metal2 that rises to it, which leaves no notch (Mn.b).
gate_via $x_m6pc $y_m6pc v v
via_pad_v $x_m6pc $y_m6pc

# NQ Metal2
# It crosses the pins above y = 1.80 to leave them room for a router's Via1.
mrl::wire m2 [list $x_nq2 $y_nq $x_n1 $y_nq $x_n1 $y_nq1 $x_m6pc $y_nq1 $x_m6pc $y_m6pc]

# -- Y ---------------------------------------------------------------------

# Y is 0.26 wide on Metal1 for M1.d, because N1's poly contact above leaves it no height.
mrl::dcont ndc $x_y {*}$nd
mrl::rect m1 [expr {$x_y - 0.13}] [expr {[lindex $nd 0] - $mrl::t::m1_end}] \
    [expr {$x_y + 0.13}] [expr {[lindex $nd 1] + $mrl::t::m1_end}]
mrl::via1 $x_y $y_y v h
set y_m6y [expr {([lindex $m6_yc 0] + [lindex $m6_yc 1]) / 2.0}]
mrl::dcont ndc $x_m6 {*}$m6_yc
mrl::via1 $x_m6 $y_m6y v v
via_pad $x_m6 $y_m6y
mrl::wire m2 [list $x_y $y_y $x_m6 $y_y $x_m6 $y_m6y]

# -- N1 --------------------------------------------------------------------

# Arms to the M4-M5 bridge contact
mrl::n1_column $x_n1 $pd $y_n1lo $y_n1hi
mrl::wire m2 [list $x_n1 $y_n1lo $x_n1 $y_n1b $x_y $y_n1b]
gate_via $x_y $y_n1b h
# GatPoly from the pad to M4's gate, so that the two leave no notch under Gat.b.
mrl::rect poly $x_y [expr {$y_n1b - $pad}] $g_m4 [expr {$y_n1b + $pad}]
mrl::rect m1 [expr {$x_y - $w}] $y_n1b [expr {$x_y + $w}] $y_n1hi
mrl::via1 $x_y $y_n1hi v h
mrl::wire m2 [list $x_n1 $y_n1hi $x_y $y_n1hi]

# -- GATE ------------------------------------------------------------------

mrl::gate $g_a $bottom [expr {$y_jog + $gl2}]
mrl::gate $g_b [expr {$y_jog - $gl2}] $top
mrl::wire poly [list $g_i0 $y_gate $g_a $y_gate]
mrl::wire poly [list $g_a $y_jog $g_b $y_jog]

# Pin contact and Metal1
# The Metal1 runs from M1.b above the VSS strap to M1.b below NQ's pad on I2's gate. It is 0.18
# wide to meet M1.d (0.098 um2).
mrl::pcont $x_gpc $y_gate v
set pin_lo [expr {[lindex $ns 1] + $mrl::t::m1_end + $mrl::t::m1_space}]
set pin_hi [expr {$y_nq - 0.215 - $mrl::t::m1_space}]
set gate_pin [list [expr {$x_gpc - 0.09}] $pin_lo [expr {$x_gpc + 0.09}] $pin_hi]
mrl::rect m1 {*}$gate_pin

# -- GATEB -----------------------------------------------------------------

mrl::gateb_step $x_n1 $g_a $g_b $bottom $top $y_lo $y_hi $y_step

# Poly contact left of D, GatPoly to TG1
# The Metal1 from the column is as tall as the contact's, which leaves no notch (M1.b).
mrl::pcont $x_gbpc $y_gbp v
mrl::rect m1 $x_gb [expr {$y_gbp - $w - $mrl::t::m1_end}] [expr {$x_gbpc + $w}] [expr {$y_gbp + $w + $mrl::t::m1_end}]
mrl::wire poly [list $x_gbpc $y_gbp $g_a $y_gbp]

# -- Pins and labels -------------------------------------------------------

mrl::pin D m1 [expr {$x_d - $w}] [lindex $nd 0] [expr {$x_d + $w}] [lindex $pd 1] input signal
mrl::pin GATE m1 {*}$gate_pin input signal
mrl::pin Q m1 [expr {$x_q - $w}] [lindex $nd 0] [expr {$x_q + $w}] [lindex $pd 1] output signal
mrl::tag N1 m2 [expr {($x_n2 + $x_vss) / 2.0}] $y_n1b
mrl::tag NQ m1 $x_nqa 1.00
mrl::tag N2 m1 $x_n2 1.47
mrl::tag GATEB m1 $x_gb 1.47
mrl::tag X m1 $x_x 1.00
mrl::tag Y m1 $x_y 0.60

mrl::finish

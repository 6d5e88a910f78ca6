# mrl_latref_1: the reference latch on the template. Ten sites.
#
# Columns, left to right (NMOS row / PMOS row):
#   I0      VSS  |GATE|  GATEB          VDD  |GATE|  GATEB
#   (the GATE pin's poly contact over I0's VSS column)
#   TG1+TG2 D    |GATE|  N1  |GATEB| N2   D    |GATEB| N1  |GATE| N2
#   I3, I2  N2   |NQ|    VSS |NQ|    Q    N2   |NQ|    VDD |NQ|   Q
#   I1      NQ   |N1|    VSS            NQ   |N1|    VDD
# The two transmission gates share N1 and swap their gates between the rows, so GATE crosses in
# GatPoly (a jog between the rows) and GATEB in Metal1 over it, between two poly contacts.
#
# Each signal pin keeps a column free for a router's Via1 and a Metal2 strip of least area:
# - GATE stands over I0's VSS column, where the gap between the rows holds no other Metal1.
# - GATEB reaches TG1's PMOS gate in GatPoly under D's column, so no Metal2 crosses D or GATE.
# - NQ reaches I3's and I2's gates in GatPoly under Q's column; N1 joins its two contacts on
#   Metal2 over its own column and crosses Q once, in the NMOS row.
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

mrl::begin mrl_latref_1 10 CORE {D GATE Q VDD VSS VDDC}

# --- Numbers ---------------------------------------------------------------------------

mrl::row_numbers

# x of each column. 0.265 puts Activ 0.115 from the left edge and 0.11 from the right, over half
# Act.b (0.105). D stands 0.705 right of GATEB, which puts Q (x = 3.52) 0.08 from the Metal2 track at
# 3.60; GATEB's poly contact and a Via1 pad on D would fit in 0.555.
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

# GATEB's poly contact beside I0's drain column: its pad keeps Gat.b from I0's gate, 0.14 right of the
# column. NQ's poly contact left of I1's drain column: its pad keeps Gat.b from I1's gate.
set x_gbc [expr {$g_i0 + $gl2 + $mrl::t::gate_space + $pad}]
set x_nqc [expr {$g_i1 - $gl2 - $mrl::t::gate_space - $pad}]

# Heights in the gap between the rows.
set y_gate 1.10     ;# GATE: GatPoly from I0 to TG1's NMOS gate
set y_pin  1.47     ;# GATE: the pin's poly contact
set y_lo   1.02     ;# GATEB: poly contact on TG2's NMOS gate
set y_jog  1.42     ;# GATE: the jog from TG1's NMOS gate to TG2's PMOS gate
set y_hi   1.82     ;# GATEB: poly contacts on TG1's PMOS gate and beside I0's drain, and GatPoly between
set y_step 1.42     ;# GATEB: the Metal1 step between its two poly contacts on the TGs
set y_nq   1.42     ;# NQ: GatPoly from I3's gate to its poly contact
set y_n1g  1.42     ;# N1: the poly contact on I1's gate
set y_n1lo 0.53     ;# N1 on Metal2, through the NMOS row
set y_n1hi 2.24     ;# N1: Via1 on its PMOS contact, below the VDDC band
set pin_lo 0.97     ;# GATE: the pin's Metal1, M1.b over I0's VSS strap (to 0.78)
set pin_hi 1.97

# --- Procedures --------------------------------------------------------------------

# A poly contact at (x, y) whose pad reaches the gate stripes centred at x1 and x2 (x1 <= x2):
# the GatPoly between them fills the pad's height, so no notch stays under Gat.b.
proc gate_contact {x y x1 x2 dir} {
    set pad [expr {$mrl::t::cont / 2.0 + $mrl::t::poly_cont}]
    mrl::rect poly $x1 [expr {$y - $pad}] $x2 [expr {$y + $pad}]
    mrl::pcont $x $y $dir
}

# --- Activ -------------------------------------------------------------------------

foreach {left right} [list $x_vss0 $x_gb $x_d $x_q $x_nq $x_vss1] {
    mrl::diff ndiff [expr {$left - $ac}] [expr {$right + $ac}] $n1 $n2
    mrl::diff pdiff [expr {$left - $ac}] [expr {$right + $ac}] $p1 $p2
}

# --- Gates -------------------------------------------------------------------------

# Gates that run through both rows.
set bottom [expr {$n1 - $mrl::t::poly_end}]
set top [expr {$p2 + $mrl::t::poly_end}]
foreach g [list $g_i0 $g_i3 $g_i2 $g_i1] {
    mrl::gate $g $bottom $top
}

# --- Supplies and drains -----------------------------------------------------------

# Supply straps: sources on Metal1 to their rail.
foreach x [list $x_vss0 $x_vss $x_vss1] {
    mrl::strap $x 1 $ns
    mrl::strap $x 0 $ps
}

# Drain strips through both rows: GATEB, D, N2, Q and NQ.
foreach x [list $x_gb $x_d $x_n2 $x_q $x_nq] {
    mrl::strip $x $nd $pd
}

# --- GATE, GATEB and N1 in the transmission gates ------------------------------------

# GATE: I0's gate, a GatPoly run to TG1's NMOS gate, the jog to TG2's PMOS gate, and the pin's
# poly contact over I0's VSS column.
mrl::gate $g_a $bottom [expr {$y_jog + $gl2}]
mrl::gate $g_b [expr {$y_jog - $gl2}] $top
mrl::wire poly [list $g_i0 $y_gate $g_a $y_gate]
mrl::wire poly [list $g_a $y_jog $g_b $y_jog]
gate_contact $x_vss0 $y_pin $x_vss0 $g_i0 v
mrl::rect m1 [expr {$x_vss0 - $w}] $pin_lo [expr {$x_vss0 + $w}] $pin_hi
mrl::pin GATE m1 [expr {$x_vss0 - $w}] $pin_lo [expr {$x_vss0 + $w}] $pin_hi input signal

# GATEB: from I0's drain column through a poly contact and GatPoly under D to TG1's PMOS gate,
# then over the GATE jog in Metal1 to TG2's NMOS gate.
# GATEB with no Metal2 (mrl::gateb_step); TG1's PMOS gate takes it in GatPoly at y_hi from the poly
# contact at x_gbc.
mrl::gateb_step $x_n1 $g_a $g_b $bottom $top $y_lo $y_hi $y_step
mrl::pcont $x_gbc $y_hi h
mrl::wire poly [list $x_gbc $y_hi $g_a $y_hi]

# N1: a contact in each row, each with a Via1 onto Metal2 (mrl::n1_column), joined on Metal2 over
# the N1 column, and one run through the NMOS row to I1's gate: a poly stub to a contact over I1's
# source column, and a Via1.
mrl::n1_column $x_n1 $pd $y_n1lo $y_n1hi
mrl::rect poly $g_i1 [expr {$y_n1g - $pad}] $x_vss1 [expr {$y_n1g + $pad}]
mrl::pcont $x_vss1 $y_n1g h
mrl::via1 $x_vss1 $y_n1g h v
mrl::rect m1 [expr {$x_vss1 - 0.145}] [expr {$y_n1g - 0.16}] [expr {$x_vss1 + 0.145}] [expr {$y_n1g + 0.16}]
mrl::wire m2 [list $x_n1 $y_n1hi $x_n1 $y_n1lo $x_vss1 $y_n1lo $x_vss1 $y_n1g]

# --- NQ ----------------------------------------------------------------------------

# NQ: GatPoly from I3's gate through I2's gate and under Q's column to a poly contact, whose Metal1
# joins I1's drain column. The contact keeps M1.b to a Via1 pad on Q: 0.37 - 0.08 - 0.105 = 0.185.
mrl::wire poly [list $g_i3 $y_nq $x_nqc $y_nq]
mrl::pcont $x_nqc $y_nq v
mrl::wire m1 [list $x_nqc $y_nq $x_nq $y_nq]

# --- Pins and inner labels -----------------------------------------------------------

mrl::pin D m1 [expr {$x_d - $w}] [lindex $nd 0] [expr {$x_d + $w}] [lindex $pd 1] input signal
mrl::pin Q m1 [expr {$x_q - $w}] [lindex $nd 0] [expr {$x_q + $w}] [lindex $pd 1] output signal
mrl::tag N1 m2 $x_n2 $y_n1lo
mrl::tag NQ m1 $x_nq 1.89
mrl::tag N2 m1 $x_n2 1.89
mrl::tag GATEB m1 $x_gb 1.89

mrl::finish

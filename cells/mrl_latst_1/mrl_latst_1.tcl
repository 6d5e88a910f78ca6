# ------------------------------------------------------------------------
# mrl_latst_1.tcl    Schmitt-trigger latch layout
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

mrl::begin mrl_latst_1 13 CORE {D GATE Q VDD VSS VDDC}

# -- Numbers ---------------------------------------------------------------

# Device rows
# XMN7 and XMP7 (W = 0.30) keep the Activ edge that faces the other row, so that their contacts stay
# within dc_lo and dc_hi.
mrl::row_numbers
set n1_fb [expr {$n2 - 0.30}]
set p2_fb [expr {$p1 + 0.30}]
set cc    $mrl::t::act_cont

# Contact areas of the W = 0.30 devices
set n_fb [list [expr {$n1_fb + $cc}] [expr {$n2 - $cc}]]
set p_fb [list [expr {$p1 + $cc}] [expr {$p2_fb - $cc}]]

# Column positions
# Columns stand 0.51 apart, one contacted gate pitch or one Activ space between two contacts. The
# first at 0.315 centres them and leaves the Activ 0.165 from both edges, over half Act.b (0.105).
proc column {k} {
    expr {0.315 + 0.51 * ($k - 1)}
}
set x_vss0 [column 1]
set x_gb   [column 2]
set x_d    [column 3]
set x_n1   [column 4]
set x_n2   [column 5]
set x_sup  [column 6]
set x_xy   [column 7]
set x_nq   [column 8]
set x_xq   [column 9]
set x_vdd  [column 10]
set x_vss  [column 11]
set x_qy   [column 12]
set g_i0   [expr {$x_vss0 + $pc}]
set g_a    [expr {$x_d + $pc}]
set g_b    [expr {$x_n1 + $pc}]
set g_i3   [expr {$x_n2 + $pc}]
set g_3    [expr {$x_sup + $pc}]
set g_6    [expr {$x_xy + $pc}]
set g_7    [expr {$x_xq + $pc}]
set g_5    [expr {$x_vss + $pc}]

# Heights between the rows
set y_gate 1.10     ;# GATE run from I0 to TG1's NMOS gate
set y_pin  1.47     ;# GATE pin contact
set y_lo   1.02     ;# GATEB contact on TG2's NMOS gate
set y_jog  1.42     ;# GATE jog from TG1's NMOS gate to TG2's PMOS gate
set y_hi   1.82     ;# GATEB contact on TG1's PMOS gate
set y_step 1.42     ;# GATEB Metal1 step between its two contacts
set y_gb   1.60     ;# GATEB Metal2
set y_n1lo 0.53     ;# N1 Metal2 through the NMOS row
set y_n1hi 2.24     ;# N1 Metal2 below the PMOS row
set y_x    0.55     ;# X Metal2 through the NMOS row
set y_y    2.31     ;# Y Metal2 below the PMOS row and the VDDC band (2.41 + Mn.b = 2.62)
set y_q    1.80     ;# Q Metal2 between the rows
set y_nq   1.37     ;# NQ Metal1 and its poly contacts
set y_n1   1.89     ;# N1 contact on I1's gates
set y_3lo  0.935    ;# N1 GatPoly from XMN3 to XMN6, Gat.d (0.07) over the NMOS Activ

# -- Procedures ------------------------------------------------------------

# Contact in one row with Metal1 through the other row to the far rail (XMN7's VDD drain, XMP7's
# VSS source). The other row's contact in the column must be on the same rail.
proc strap_across {x nmos contacts} {
    lassign $contacts c1 c2
    mrl::dcont [expr {$nmos ? "ndc" : "pdc"}] $x $c1 $c2
    set w [expr {$mrl::t::cont / 2.0}]
    if {$nmos} {
        mrl::rect m1 [expr {$x - $w}] $c1 [expr {$x + $w}] $mrl::t::site_h
    } else {
        mrl::rect m1 [expr {$x - $w}] 0 [expr {$x + $w}] $c2
    }
}

# Drain contact with Metal1 to a Via1 at height y. The via pads take their end caps along x, since
# the Metal2 leaves along x.
proc drain_via {type x contacts y} {
    lassign $contacts c1 c2
    mrl::dcont $type $x $c1 $c2
    set w [expr {$mrl::t::cont / 2.0}]
    mrl::rect m1 [expr {$x - $w}] [expr {min($y, $c1)}] [expr {$x + $w}] [expr {max($y, $c2)}]
    mrl::via1 $x $y h h
}

# Poly contact at (x, y) with GatPoly across to the gates at x1 and x2 (x1 <= x2). The GatPoly
# fills the pad's height so that no notch is left under Gat.b.
proc gate_contact {x y x1 x2 dir} {
    set pad [expr {$mrl::t::cont / 2.0 + $mrl::t::poly_cont}]
    mrl::rect poly $x1 [expr {$y - $pad}] $x2 [expr {$y + $pad}]
    mrl::pcont $x $y $dir
}

# -- Activ -----------------------------------------------------------------

# I0, then TG1, TG2, I3 and I1 in one island
foreach {left right} [list $x_vss0 $x_gb $x_d $x_nq] {
    mrl::diff ndiff [expr {$left - $ac}] [expr {$right + $ac}] $n1 $n2
    mrl::diff pdiff [expr {$left - $ac}] [expr {$right + $ac}] $p1 $p2
}

# XMN7 under XMP5
mrl::diff ndiff [expr {$x_xq - $ac}] [expr {$x_vdd + $ac}] $n1_fb $n2
mrl::diff pdiff [expr {$x_xq - $ac}] [expr {$x_vdd + $ac}] $p1 $p2

# XMN5 under XMP7
mrl::diff ndiff [expr {$x_vss - $ac}] [expr {$x_qy + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_vss - $ac}] [expr {$x_qy + $ac}] $p1 $p2_fb

# -- Gates -----------------------------------------------------------------

set bottom [expr {$n1 - $mrl::t::poly_end}]
set top    [expr {$p2 + $mrl::t::poly_end}]
set gl2    [expr {$mrl::t::gate_l / 2.0}]
foreach g [list $g_i0 $g_i3 $g_6 $g_7 $g_5] {
    mrl::gate $g $bottom $top
}

# The XMN3 and XMP3 gate is cut between the rows to make room for NQ's poly contact on I3's gate.
# The NMOS part joins XMN6's gate low in the gap, the PMOS part at N1's poly contact.
mrl::gate $g_3 $bottom [expr {$y_3lo + $gl2}]
mrl::gate $g_3 [expr {$y_n1 - $pad}] $top
mrl::wire poly [list $g_3 $y_3lo $g_6 $y_3lo]

# -- Supplies and drains ---------------------------------------------------

# Supply straps
# XMN7's VDD drain lies under XMP5's VDD source, and XMP7's VSS source over XMN5's VSS source, so
# that each of those columns runs straight to its rail.
foreach x [list $x_vss0 $x_sup] {
    mrl::strap $x 1 $ns
    mrl::strap $x 0 $ps
}
mrl::strap $x_vss 1 $ns
strap_across $x_vss 0 $p_fb
mrl::strap $x_vdd 0 $ps
strap_across $x_vdd 1 $n_fb

# Drain strips for GATEB, D, N2 and NQ
foreach x [list $x_gb $x_d $x_n2 $x_nq] {
    mrl::strip $x $nd $pd
}

# -- Transmission gates ----------------------------------------------------

# N1 contacts
mrl::n1_column $x_n1 $pd $y_n1lo $y_n1hi

# GATE
# The pin's poly contact stands over I0's VSS column, where the gap holds no other Metal1.
mrl::gate $g_a $bottom [expr {$y_jog + $gl2}]
mrl::gate $g_b [expr {$y_jog - $gl2}] $top
mrl::wire poly [list $g_i0 $y_gate $g_a $y_gate]
mrl::wire poly [list $g_a $y_jog $g_b $y_jog]
gate_contact $x_vss0 $y_pin $x_vss0 $g_i0 v
set pin_lo 0.97
set pin_hi 1.97
mrl::rect m1 [expr {$x_vss0 - $w}] $pin_lo [expr {$x_vss0 + $w}] $pin_hi
mrl::pin GATE m1 [expr {$x_vss0 - $w}] $pin_lo [expr {$x_vss0 + $w}] $pin_hi input signal

# GATEB crossing
mrl::gateb_cross $x_n1 $g_a $g_b $bottom $top $y_lo $y_hi $y_step $y_gb $x_gb

# -- I1, Schmitt trigger ---------------------------------------------------

# N1 to I1's gates
# N1's Metal2 climbs from the NMOS row to the PMOS row over the supply column (column 6), with a
# Via1 there onto the Metal1 to the gates' poly contact.
gate_contact $x_xy $y_n1 $g_3 $g_6 h
mrl::wire m1 [list $x_sup $y_n1 $x_xy $y_n1]
mrl::via1 $x_sup $y_n1 h v
mrl::wire m2 [list $x_n1 $y_n1lo $x_sup $y_n1lo $x_sup $y_n1hi $x_n1 $y_n1hi]

# NQ to the feedback gates
# One Metal1 run between the rows from I3's gate through the NQ strip to the gate of XMN7 and XMP5.
# GatPoly carries NQ on to the gate of XMN5 and XMP7 under columns 10 and 11.
gate_contact $x_sup $y_nq $g_i3 $x_sup h
gate_contact $x_xq $y_nq $x_xq $g_7 h
mrl::wire poly [list $g_7 $y_nq $g_5 $y_nq]
mrl::wire m1 [list $x_sup $y_nq $x_xq $y_nq]

# X on Metal2 over the NQ strip
drain_via ndc $x_xy $nd $y_x
drain_via ndc $x_xq $n_fb $y_x
mrl::wire m2 [list $x_xy $y_x $x_xq $y_x]

# Both pieces of X's Metal1 are short, so each takes the Via1 pad's width up over its contact to
# meet M1.d (0.09 um2). 0.29 x 0.335 um gives 0.097 um2.
set half_via [expr {$mrl::t::via1 / 2.0}]
foreach x [list $x_xy $x_xq] {
    mrl::rect m1 [expr {$x - $half_via - $mrl::t::via1_m1_end}] [expr {$y_x - $half_via - $mrl::t::via1_m1}] \
        [expr {$x + $half_via + $mrl::t::via1_m1_end}] [expr {$n2 - $cc + $mrl::t::m1_end}]
}

# Y on Metal2 under the band
drain_via pdc $x_xy $pd $y_y
drain_via pdc $x_qy $p_fb $y_y
mrl::wire m2 [list $x_xy $y_y $x_qy $y_y]

# Q on Metal2 between the rows
drain_via pdc $x_xq $pd $y_q
drain_via ndc $x_qy $nd $y_q
mrl::wire m2 [list $x_xq $y_q $x_qy $y_q]

# -- Pins and labels -------------------------------------------------------

mrl::pin D m1 [expr {$x_d - $w}] [lindex $nd 0] [expr {$x_d + $w}] [lindex $pd 1] input signal
mrl::pin Q m1 [expr {$x_qy - $w}] [lindex $nd 0] [expr {$x_qy + $w}] $y_q output signal
mrl::tag N1 m2 $x_n2 $y_n1lo
mrl::tag NQ m1 $x_nq 1.89
mrl::tag N2 m1 $x_n2 1.89
mrl::tag GATEB m1 $x_gb 1.89
mrl::tag X m2 $x_nq $y_x
mrl::tag Y m2 $x_vdd $y_y

mrl::finish

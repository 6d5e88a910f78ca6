# mrl_latst_1: the Schmitt-trigger latch on the template. Thirteen sites.
#
# Twelve contact columns c1 to c12, 0.51 apart, x = 0.315 to 5.925. Columns, left to right
# (NMOS row / PMOS row):
#   I0       c1-c2    VSS  |GATE|  GATEB                 VDD  |GATE|  GATEB
#   TG1+TG2  c3-c5    D    |GATE|  N1  |GATEB| N2        D    |GATEB| N1  |GATE| N2
#   I3, I1   c5-c8    N2   |NQ|    VSS |N1| X |N1| NQ    N2   |NQ|    VDD |N1| Y |N1| NQ
#   c9-c10            X    |NQ|    VDD   (XMN7)          Q    |NQ|    VDD   (XMP5)
#   c11-c12           VSS  |NQ|    Q     (XMN5)          VSS  |NQ|    Y     (XMP7)
# I1's two stacks share the island of the transmission gates and I3. The feedback devices stand
# beside I2's: XMN7's VDD drain (c10) lies under XMP5's VDD source and XMP7's VSS source (c11) over
# XMN5's VSS source, so each of those columns runs straight to its rail on Metal1.
# X (c7 to c9) and Y (c7 to c12) cross the columns on Metal2 inside their rows; Q joins its two
# drains (c9, PMOS; c12, NMOS) on Metal2 between the rows. N1 reaches I1's gates on Metal2 from
# both rows; NQ runs on Metal1 between the rows from I3's gate to the feedback gates.
# GATEB's crossing is mrl::gateb_cross (GatPoly jog, Metal1 step, Metal2 from I0); the GATE pin sits
# over I0's VSS column.
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

mrl::begin mrl_latst_1 13 CORE {D GATE Q VDD VSS VDDC}

# Device rows: NMOS W = 0.50 from the bottom of its window, PMOS W = 0.72 from the top of its window.
# The two W = 0.30 devices keep the Activ edge between the rows: XMN7 the top of the NMOS row,
# XMP7 the bottom of the PMOS row, so their contacts keep dc_lo and dc_hi.
mrl::row_numbers
set n1_fb [expr {$n2 - 0.30}]
set p2_fb [expr {$p1 + 0.30}]
set cc $mrl::t::act_cont

# Contact areas of the W = 0.30 devices, within their rows as mrl::row_numbers sets nd, ns, pd and ps.
set n_fb [list [expr {$n1_fb + $cc}] [expr {$n2 - $cc}]]
set p_fb [list [expr {$p1 + $cc}] [expr {$p2_fb - $cc}]]

# x of column k: one contacted gate pitch, or one Activ space between two contacts (both 0.51),
# apart. 0.315 centres the columns: Activ keeps 0.165 from both edges, over half Act.b (0.105).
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

# Heights in the gap between the rows.
set y_gate 1.10     ;# GATE: GatPoly from I0 to TG1's NMOS gate
set y_pin  1.47     ;# GATE: the pin's poly contact
set y_lo   1.02     ;# GATEB: poly contact on TG2's NMOS gate
set y_jog  1.42     ;# GATE: the jog from TG1's NMOS gate to TG2's PMOS gate
set y_hi   1.82     ;# GATEB: poly contact on TG1's PMOS gate
set y_step 1.42     ;# GATEB: the Metal1 step between its two poly contacts
set y_gb   1.60     ;# GATEB on Metal2
set y_n1lo 0.53     ;# N1 on Metal2, through the NMOS row
set y_n1hi 2.24     ;# N1 on Metal2, below the PMOS row
set y_x    0.55     ;# X on Metal2, through the NMOS row
set y_y    2.31     ;# Y on Metal2, below the PMOS row and the VDDC band (2.41 + Mn.b = 2.62)
set y_q    1.80     ;# Q on Metal2, between the rows
set y_nq   1.37     ;# NQ on Metal1, and its poly contacts
set y_n1   1.89     ;# N1: the poly contact on I1's gates
set y_3lo  0.935    ;# N1: GatPoly from XMN3's gate to XMN6's, Gat.d (0.07) over the NMOS Activ

# --- Procedures --------------------------------------------------------------------

# A strap across: a contact in one row on Metal1 through the other row to the far rail (XMN7's VDD
# drain, XMP7's VSS source). The other row's contact in the column must be on the same rail.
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

# A drain contact with its Metal1 run to a Via1 at height y (the via's pads take their end caps
# along x, as the Metal2 leaves along x).
proc drain_via {type x contacts y} {
    lassign $contacts c1 c2
    mrl::dcont $type $x $c1 $c2
    set w [expr {$mrl::t::cont / 2.0}]
    mrl::rect m1 [expr {$x - $w}] [expr {min($y, $c1)}] [expr {$x + $w}] [expr {max($y, $c2)}]
    mrl::via1 $x $y h h
}

# A poly contact at (x, y) whose pad reaches the gate stripes centred at x1 and x2 (x1 <= x2):
# the GatPoly between them fills the pad's height, so no notch stays under Gat.b.
proc gate_contact {x y x1 x2 dir} {
    set pad [expr {$mrl::t::cont / 2.0 + $mrl::t::poly_cont}]
    mrl::rect poly $x1 [expr {$y - $pad}] $x2 [expr {$y + $pad}]
    mrl::pcont $x $y $dir
}

# --- Activ -------------------------------------------------------------------------

# I0; TG1, TG2, I3 and I1 in one island; XMN7 under XMP5; XMN5 under XMP7.
foreach {left right} [list $x_vss0 $x_gb $x_d $x_nq] {
    mrl::diff ndiff [expr {$left - $ac}] [expr {$right + $ac}] $n1 $n2
    mrl::diff pdiff [expr {$left - $ac}] [expr {$right + $ac}] $p1 $p2
}
mrl::diff ndiff [expr {$x_xq - $ac}] [expr {$x_vdd + $ac}] $n1_fb $n2
mrl::diff pdiff [expr {$x_xq - $ac}] [expr {$x_vdd + $ac}] $p1 $p2
mrl::diff ndiff [expr {$x_vss - $ac}] [expr {$x_qy + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_vss - $ac}] [expr {$x_qy + $ac}] $p1 $p2_fb

# --- Gates -------------------------------------------------------------------------

set bottom [expr {$n1 - $mrl::t::poly_end}]
set top [expr {$p2 + $mrl::t::poly_end}]
set gl2 [expr {$mrl::t::gate_l / 2.0}]
foreach g [list $g_i0 $g_i3 $g_6 $g_7 $g_5] {
    mrl::gate $g $bottom $top
}
# XMN3's and XMP3's gate is cut between the rows, where NQ's poly contact on I3's gate stands:
# the NMOS part joins XMN6's gate low in the gap, the PMOS part at N1's poly contact.
mrl::gate $g_3 $bottom [expr {$y_3lo + $gl2}]
mrl::gate $g_3 [expr {$y_n1 - $pad}] $top
mrl::wire poly [list $g_3 $y_3lo $g_6 $y_3lo]

# --- Supplies and drains -----------------------------------------------------------

foreach x [list $x_vss0 $x_sup] {
    mrl::strap $x 1 $ns
    mrl::strap $x 0 $ps
}
mrl::strap $x_vss 1 $ns
strap_across $x_vss 0 $p_fb
mrl::strap $x_vdd 0 $ps
strap_across $x_vdd 1 $n_fb

# Drain strips: GATEB, D, N2 and NQ.
foreach x [list $x_gb $x_d $x_n2 $x_nq] {
    mrl::strip $x $nd $pd
}

# --- GATE, GATEB and N1 in the transmission gates ------------------------------------

# N1: a contact in each row, each with a Via1 onto Metal2 (mrl::n1_column).
mrl::n1_column $x_n1 $pd $y_n1lo $y_n1hi

# GATE: I0's gate, a GatPoly run to TG1's NMOS gate, the jog to TG2's PMOS gate, and the pin's
# poly contact over I0's VSS column, where the gap holds no other Metal1.
mrl::gate $g_a $bottom [expr {$y_jog + $gl2}]
mrl::gate $g_b [expr {$y_jog - $gl2}] $top
mrl::wire poly [list $g_i0 $y_gate $g_a $y_gate]
mrl::wire poly [list $g_a $y_jog $g_b $y_jog]
gate_contact $x_vss0 $y_pin $x_vss0 $g_i0 v
set pin_lo 0.97
set pin_hi 1.97
mrl::rect m1 [expr {$x_vss0 - $w}] $pin_lo [expr {$x_vss0 + $w}] $pin_hi
mrl::pin GATE m1 [expr {$x_vss0 - $w}] $pin_lo [expr {$x_vss0 + $w}] $pin_hi input signal

# GATEB: TG2's NMOS gate up to a poly contact at y_lo, TG1's PMOS gate down to one at y_hi,
# each contact shifted towards the middle column; Metal1 joins them over the GATE jog.
mrl::gateb_cross $x_n1 $g_a $g_b $bottom $top $y_lo $y_hi $y_step $y_gb $x_gb

# --- I1, the Schmitt trigger, and its nets ------------------------------------------

# N1 to I1's gates: a poly contact over column c7 joins XMP3's and XMP6's gates; Metal1 runs to
# a Via1 over the supply column c6, where N1's Metal2 climbs from the NMOS row to the PMOS row.
gate_contact $x_xy $y_n1 $g_3 $g_6 h
mrl::wire m1 [list $x_sup $y_n1 $x_xy $y_n1]
mrl::via1 $x_sup $y_n1 h v
mrl::wire m2 [list $x_n1 $y_n1lo $x_sup $y_n1lo $x_sup $y_n1hi $x_n1 $y_n1hi]

# NQ: one Metal1 run between the rows from a poly contact on I3's gate (over c6) through the NQ
# strip (c8) to a poly contact on XMN7's and XMP5's gate (over c9); GatPoly carries it on to
# XMN5's and XMP7's gate under the supply columns c10 and c11.
gate_contact $x_sup $y_nq $g_i3 $x_sup h
gate_contact $x_xq $y_nq $x_xq $g_7 h
mrl::wire poly [list $g_7 $y_nq $g_5 $y_nq]
mrl::wire m1 [list $x_sup $y_nq $x_xq $y_nq]

# X: the contact between XMN3 and XMN6 (c7) and XMN7's drain (c9), on Metal2 over the NQ strip.
drain_via ndc $x_xy $nd $y_x
drain_via ndc $x_xq $n_fb $y_x
mrl::wire m2 [list $x_xy $y_x $x_xq $y_x]
# Both pieces of X's Metal1 are short: each takes the Via1 pad's width up over its contact, to keep
# M1.d (0.09 um2); 0.29 x 0.335 um = 0.097 um2.
set half_via [expr {$mrl::t::via1 / 2.0}]
foreach x [list $x_xy $x_xq] {
    mrl::rect m1 [expr {$x - $half_via - $mrl::t::via1_m1_end}] [expr {$y_x - $half_via - $mrl::t::via1_m1}] \
        [expr {$x + $half_via + $mrl::t::via1_m1_end}] [expr {$n2 - $cc + $mrl::t::m1_end}]
}

# Y: the contact between XMP3 and XMP6 (c7) and XMP7's drain (c12), on Metal2 under the band.
drain_via pdc $x_xy $pd $y_y
drain_via pdc $x_qy $p_fb $y_y
mrl::wire m2 [list $x_xy $y_y $x_qy $y_y]

# Q: XMP5's drain (c9) and XMN5's drain (c12), on Metal2 between the rows.
drain_via pdc $x_xq $pd $y_q
drain_via ndc $x_qy $nd $y_q
mrl::wire m2 [list $x_xq $y_q $x_qy $y_q]

# --- Pins and inner labels -----------------------------------------------------------

mrl::pin D m1 [expr {$x_d - $w}] [lindex $nd 0] [expr {$x_d + $w}] [lindex $pd 1] input signal
mrl::pin Q m1 [expr {$x_qy - $w}] [lindex $nd 0] [expr {$x_qy + $w}] $y_q output signal
mrl::tag N1 m2 $x_n2 $y_n1lo
mrl::tag NQ m1 $x_nq 1.89
mrl::tag N2 m1 $x_n2 1.89
mrl::tag GATEB m1 $x_gb 1.89
mrl::tag X m2 $x_nq $y_x
mrl::tag Y m2 $x_vdd $y_y

mrl::finish

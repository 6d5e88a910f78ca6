# mrl_latvbst_1: the VB-ST latch on the template. Sixteen sites.
#
# The frame of mrl_latref_1 with I1 the six-NMOS VB-ST stage. All of I1 lies in the NMOS row, so the
# PMOS row above it holds no device: I1's supply strap and its wiring use that space.
#
# Columns, left to right (NMOS row / PMOS row):
#   I2, I0  Q |NQ| VSS |GATE| GATEB                                     Q |NQ| VDD |GATE| GATEB
#   TG1+TG2 D |GATE| N1 |GATEB| N2                                     D |GATEB| N1 |GATE| N2
#   I3, I1  N2 |NQ| VSS |N1| Y |N1| NQ |X| NQ |X| VDD |VDD| X           N2 |NQ| VDD (I3 only)
#              MN4      M5     M4     M3     M2       M1
#   M6      one column on end: Y below, gate NQ across, VDD above
# I2 and I0 share their source column, I3 and M5 their VSS column. M2 (W = 0.15) is a narrow neck in
# I1's Activ, with the wide Activ stepped back from its gate by Gat.d. M6 stands on end in the NMOS
# window, its gate turned up between X's Activ and its own. TG1 and TG2 are drawn as in mrl_latref_1's
# main island; GATE and GATEB reach them from I0 in GatPoly, under D's column.
#
# The pins lie left of I1, and no Metal2 of the cell crosses them below y = 1.80: Q is the left edge's
# column, GATE a poly contact beside I0's gate, D the main island's left end. Metal2 runs:
# - NQ from I1 to I3's, I2's and M6's gates, the one net that leaves I1 for the left: at y = 1.90 over
#   the pins, at 1.69 from N1's column on, 0.42 from each of N1's arms.
# - N1 at y = 1.07 (lower arm) and 2.31 (upper arm, below the VDDC band). Both arms leave N1's contacts
#   to the right and join on Metal1 over Y's column, so that NQ passes between them.
# - Y at y = 0.57, from the column between M5 and M4 to M6's lower contact.
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

mrl::begin mrl_latvbst_1 16 CORE {D GATE Q VDD VSS VDDC}

# --- Numbers ---------------------------------------------------------------------------

mrl::row_numbers
mrl::long_gate_numbers

# x of each column. The left island starts at Act.b / 2 from the cell's edge.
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
# M6: its gate turns up between X's Activ and its own, Gat.d from each (0.07 + 0.13 + 0.07).
set g_m6   [expr {$x_x + $ac + $gat_d + $gl2}]
set m6_lo  [expr {$g_m6 + $gl2 + $gat_d}]
set m6_hi  [expr {$m6_lo + 0.30}]
set x_m6   [expr {($m6_lo + $m6_hi) / 2.0}]

# M6's rows, bottom to top: Y's contact, the gate, VDD's contact. Its Activ ends at the top of the
# NMOS window (0.81 um tall, 0.42 to 1.23), which keeps Y's Via1 pad M1.b clear of the VSS rail.
set m6_y1  [expr {$mrl::t::n_hi - 0.81}]
set m6_yc  [list [expr {$m6_y1 + $mrl::t::act_cont}] [expr {$m6_y1 + $mrl::t::act_cont + $mrl::t::cont}]]
set m6_g1  [expr {[lindex $m6_yc 1] + $mrl::t::cont_gate}]
set m6_g2  [expr {$m6_g1 + $mrl::t::gate_l}]
set m6_vc  [list [expr {$m6_g2 + $mrl::t::cont_gate}] [expr {$m6_g2 + $mrl::t::cont_gate + $mrl::t::cont}]]
set m6_y2  [expr {[lindex $m6_vc 1] + $mrl::t::act_cont}]

# M2's channel: W = 0.15 at the top of the row's Activ.
set m2_w   0.15
set m2_y1  [expr {$n2 - $m2_w}]

# Heights in the gap between the rows.
set y_gate 1.10     ;# GATE: GatPoly from I0 to TG1's NMOS gate; the pin's poly contact
set y_lo   1.02     ;# GATEB: poly contact on TG2's NMOS gate; VDD: poly contact of M1's gate
set y_jog  1.42     ;# GATE: the jog from TG1's NMOS gate to TG2's PMOS gate
set y_hi   1.82     ;# GATEB: poly contact on TG1's PMOS gate
set y_step 1.42     ;# GATEB: the Metal1 step between its two poly contacts
set y_gbp  1.89     ;# GATEB: poly contact beside I0's drain, GatPoly under D to TG1's PMOS gate
set y_x    1.50     ;# X: its poly contact, Gat.b above M1's contact pad
set y_y    0.57     ;# Y on Metal2, at the height of M6's lower contact
set y_n1lo 0.53     ;# N1: Via1 on its NMOS contact
set y_n1b  1.07     ;# N1 on Metal2, lower arm; its poly contact on the M4-M5 bridge, over Y's column
set y_link 1.35     ;# NQ: the Metal1 link over M3
set y_nq   1.90     ;# NQ on Metal2 over the pins, Mn.b below N1's upper Via1 (2.31 - 0.10 - 0.21 - 0.10)
set y_nq1  1.69     ;# NQ on Metal2 right of N1's column, half way between N1's arms
set y_n1hi 2.31     ;# N1 on Metal2, upper arm, below the VDDC band (template: band-m2)
set y_m6pc 2.00     ;# NQ: poly contact on M6's gate, Gat.b above X's poly contact pad
set y_bridge [expr {$n2 + $gat_d + $gl2}]   ;# GatPoly Gat.d above the Activ: M4 to M5 (N1), M2 to M3 (X)
set y_xrun [expr {$y_lo + $pad + $mrl::t::gate_space + $gl2}]   ;# X: GatPoly to M2's gate, Gat.b above M1's pad

# Poly contacts placed off their gates' centres: each pad keeps Gat.b to the next gate, each Metal1
# M1.b to the next column.
set x_gpc  [expr {$g_i2 + $gl2 + $mrl::t::gate_space + $pad}]         ;# GATE: on I0's gate, Gat.b right of I2's
set x_nq2  [expr {$g_i0 - $gl2 - $mrl::t::gate_space - $pad}]         ;# NQ: on I2's gate, Gat.b left of I0's
set x_gbpc [expr {$x_d - 2 * $w - $mrl::t::m1_space}]                 ;# GATEB: M1.b left of D's column
set x_m1pc [expr {$x_vdd + 0.14}]                                     ;# VDD: on M1's gate, over the VDD column
set x_xpc  [expr {$g_m6 - $gl2 - $mrl::t::gate_space - $pad}]         ;# X: Gat.b left of M6's gate
set x_m6pc [expr {$x_m6 - $w - $mrl::t::m1_space - 0.105}]            ;# NQ: on M6's gate, its Via1 pad M1.b left of M6's VDD strap

# --- Local drawing procedures ------------------------------------------------------------

# Metal1 from y up to the top edge, onto the VDD rail.
proc to_vdd {x y} {
    set w [expr {$mrl::t::cont / 2.0}]
    mrl::rect m1 [expr {$x - $w}] $y [expr {$x + $w}] $mrl::t::site_h
}

# Metal1 of 0.29 x 0.32 around a Via1 on a poly contact: the pads alone are under M1.d (0.09 um2).
proc via_pad {x y} {
    mrl::rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# Metal1 of 0.21 x 0.43 around a Via1, where the Metal1 beside it leaves the pad no width (M1.d).
proc via_pad_v {x y} {
    mrl::rect m1 [expr {$x - 0.105}] [expr {$y - 0.215}] [expr {$x + 0.105}] [expr {$y + 0.215}]
}

# A poly contact with a Via1 on it, for a gate that takes its net from Metal2. dir and m2dir are the
# axes of its Metal1 and Metal2 (mrl::pcont, mrl::via1).
proc gate_via {x y dir {m2dir h}} {
    mrl::pcont $x $y $dir
    mrl::via1 $x $y $dir $m2dir
}

# --- Activ -------------------------------------------------------------------------------

# I2 and I0: one island in each row.
mrl::diff ndiff [expr {$x_q - $ac}] [expr {$x_gb + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_q - $ac}] [expr {$x_gb + $ac}] $p1 $p2
# TG1, TG2, I3 and I1: W = 0.50 but for M2's neck, which runs Gat.d past M2's gate on each side.
# The PMOS island ends at I3's source.
set neck1 [expr {$g_m2 - $l_long / 2.0 - $gat_d}]
set neck2 [expr {$g_m2 + $l_long / 2.0 + $gat_d}]
mrl::diff ndiff [expr {$x_d - $ac}] $neck1 $n1 $n2
mrl::diff ndiff $neck1 $neck2 $m2_y1 $n2
mrl::diff ndiff $neck2 [expr {$x_x + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_d - $ac}] [expr {$x_vss + $ac}] $p1 $p2
# M6, on end.
mrl::diff ndiff $m6_lo $m6_hi $m6_y1 $m6_y2

# --- Gates ---------------------------------------------------------------------------------

set bottom [expr {$n1 - $cap}]
set top [expr {$p2 + $cap}]
# Through both rows: I2, I0, I3.
foreach g [list $g_i2 $g_i0 $g_i3] {
    mrl::gate $g $bottom $top
}
# M5 and M4 (gate N1): joined just above the Activ.
mrl::gate $g_m5 $bottom [expr {$y_bridge + $gl2}]
mrl::gate $g_m4 $bottom [expr {$y_bridge + $gl2}]
mrl::wire poly [list $g_m5 $y_bridge $g_m4 $y_bridge]
# M3 and M2 (gate X), L = 0.50: each to the height of their bridge (below), past Gat.c.
# M2's stripe starts Gat.c below its neck.
mrl::gate $g_m3 $bottom [expr {$y_bridge + $gl2}] $l_long
mrl::gate $g_m2 [expr {$m2_y1 - $cap}] [expr {$y_bridge + $gl2}] $l_long
# M1 (gate VDD): up into its poly contact over the VDD column, below X's GatPoly.
mrl::gate $g_m1 $bottom $y_lo
# M6 (gate NQ): across its Activ with Gat.c on the right; on the left it turns up between the
# Activ of X and M6, to NQ's poly contact above X's.
mrl::rect poly [expr {$g_m6 - $gl2}] $m6_g1 [expr {$m6_hi + $cap}] $m6_g2
mrl::wire poly [list $g_m6 [expr {$m6_g1 + $gl2}] $g_m6 $y_m6pc]

# --- Supplies ------------------------------------------------------------------------------

# Sources on Metal1 to their rails: the column of I2 and I0, and the column of I3 and M5 (VSS
# below; VDD above, I3's PMOS only).
foreach x [list $x_vss0 $x_vss] {
    mrl::strap $x 1 $ns
    mrl::strap $x 0 $ps
}
# VDD of M2 and M1: the drain column between them, on Metal1 up to the VDD rail.
mrl::dcont ndc $x_vdd {*}$nd
to_vdd $x_vdd [lindex $nd 0]
# M1's gate: a poly contact over the VDD column, shifted right onto M1's gate, Metal1 into the strap.
mrl::pcont $x_m1pc $y_lo v
# M6's drain: its upper contact, on Metal1 up to the VDD rail.
mrl::dcont ndc $x_m6 {*}$m6_vc
to_vdd $x_m6 [expr {[lindex $m6_vc 0] - $mrl::t::m1_end}]

# --- Drains through both rows ------------------------------------------------------------------

# Q, GATEB, D and N2.
foreach x [list $x_q $x_gb $x_d $x_n2] {
    mrl::strip $x $nd $pd
}

# --- X: M1's source to M2's and M3's gates ---------------------------------------------------

# Metal1 from M1's source up to a poly contact above it, then GatPoly over M1's gate contact and
# the VDD column, down into M2's gate at its right edge. M1's contact pad ends Gat.b below this
# GatPoly. X is kept short and its GatPoly narrow: its parasitic capacitance divides the bootstrap
# that M3 gives it. The contact sits left of X's column, Gat.b clear of M6's gate.
mrl::dcont ndc $x_x {*}$nd
mrl::rect m1 [expr {$x_x - $w}] [lindex $nd 0] [expr {$x_x + $w}] [expr {$y_x + $w}]
mrl::pcont $x_xpc $y_x h
set x_xup [expr {$g_m2 + $l_long / 2.0 - $gl2}]
mrl::wire poly [list $x_xpc $y_xrun $x_xup $y_xrun $x_xup $y_bridge]
# M3's gate to X: this one GatPoly bridge from M2's gate, Gat.d above the NQ column. Without it
# M3's gate joins nothing (tests/faults/m3_cut_from_x_layout.patch).
mrl::wire poly [list $g_m2 $y_bridge $g_m3 $y_bridge]

# --- NQ ---------------------------------------------------------------------------------------

# M3's source and drain (M4's drain, M2's source), joined on Metal1 over M3's gate; the left column
# runs on up to a Via1 onto NQ's Metal2, which reaches I2's gate on the left, I3's in between and
# M6's on the right: at y_nq left of N1's column, clear of the pins' Via1 room, and at y_nq1 right
# of it, half way between N1's arms.
mrl::dcont ndc $x_nqa {*}$nd
mrl::dcont ndc $x_nqb {*}$nd
mrl::wire m1 [list $x_nqa [lindex $nd 1] $x_nqa $y_link $x_nqb $y_link $x_nqb [lindex $nd 1]]
# Above the link the column is as wide as the Via1's pad, which leaves no notch (M1.b).
mrl::rect m1 [expr {$x_nqa - 0.105}] $y_link [expr {$x_nqa + 0.105}] $y_nq1
mrl::via1 $x_nqa $y_nq1 v h
# I2's gate: a poly contact between Q's column and I0's gate; its Metal1 pad is long, since Q's
# column and the GATE pin leave it no width.
gate_via $x_nq2 $y_nq v
via_pad_v $x_nq2 $y_nq
# I3's gate: a GatPoly stub over the VSS column to a poly contact there. M5's gate ends low, at the
# N1 bridge, so that this pad keeps Gat.b to it.
mrl::rect poly $g_i3 [expr {$y_nq1 - $pad}] $x_vss [expr {$y_nq1 + $pad}]
gate_via $x_vss $y_nq1 h
via_pad $x_vss $y_nq1
# M6's gate: a poly contact on its turned-up end, Gat.b above X's poly contact. Its Metal2 pad is
# as wide as the Metal2 that rises to it, which leaves no notch (Mn.b).
gate_via $x_m6pc $y_m6pc v v
via_pad_v $x_m6pc $y_m6pc
mrl::wire m2 [list $x_nq2 $y_nq $x_n1 $y_nq $x_n1 $y_nq1 $x_m6pc $y_nq1 $x_m6pc $y_m6pc]

# --- Y -----------------------------------------------------------------------------------------

# The column between M5 and M4, on Metal2 through the NMOS row to M6's lower contact.
# Its Metal1 is 0.26 wide for M1.d: N1's poly contact above leaves it no height.
mrl::dcont ndc $x_y {*}$nd
mrl::rect m1 [expr {$x_y - 0.13}] [expr {[lindex $nd 0] - $mrl::t::m1_end}] \
    [expr {$x_y + 0.13}] [expr {[lindex $nd 1] + $mrl::t::m1_end}]
mrl::via1 $x_y $y_y v h
set y_m6y [expr {([lindex $m6_yc 0] + [lindex $m6_yc 1]) / 2.0}]
mrl::dcont ndc $x_m6 {*}$m6_yc
mrl::via1 $x_m6 $y_m6y v v
via_pad $x_m6 $y_m6y
mrl::wire m2 [list $x_y $y_y $x_m6 $y_y $x_m6 $y_m6y]

# --- N1 ----------------------------------------------------------------------------------------

# A contact in each row, each with a Via1 onto Metal2 (mrl::n1_column). Each arm runs right to Y's
# column: the lower one up to y_n1b, onto a poly contact on the M4-M5 bridge, the upper one onto
# Metal1 that rises from that contact. NQ's Metal2 passes between the arms.
mrl::n1_column $x_n1 $pd $y_n1lo $y_n1hi
mrl::wire m2 [list $x_n1 $y_n1lo $x_n1 $y_n1b $x_y $y_n1b]
gate_via $x_y $y_n1b h
# GatPoly from the pad to M4's gate, so that the two leave no notch under Gat.b.
mrl::rect poly $x_y [expr {$y_n1b - $pad}] $g_m4 [expr {$y_n1b + $pad}]
mrl::rect m1 [expr {$x_y - $w}] $y_n1b [expr {$x_y + $w}] $y_n1hi
mrl::via1 $x_y $y_n1hi v h
mrl::wire m2 [list $x_n1 $y_n1hi $x_y $y_n1hi]

# --- GATE --------------------------------------------------------------------------------------

# I0's gate, a GatPoly run at y_gate to TG1's NMOS gate under D's column, the jog to TG2's PMOS gate,
# as in mrl_latref_1.
mrl::gate $g_a $bottom [expr {$y_jog + $gl2}]
mrl::gate $g_b [expr {$y_jog - $gl2}] $top
mrl::wire poly [list $g_i0 $y_gate $g_a $y_gate]
mrl::wire poly [list $g_a $y_jog $g_b $y_jog]
# The pin: a poly contact on I0's gate, Gat.b right of I2's, and Metal1 from M1.b above the VSS
# strap to M1.b below NQ's pad on I2's gate. 0.18 wide, for M1.d (0.098 um2).
mrl::pcont $x_gpc $y_gate v
set pin_lo [expr {[lindex $ns 1] + $mrl::t::m1_end + $mrl::t::m1_space}]
set pin_hi [expr {$y_nq - 0.215 - $mrl::t::m1_space}]
set gate_pin [list [expr {$x_gpc - 0.09}] $pin_lo [expr {$x_gpc + 0.09}] $pin_hi]
mrl::rect m1 {*}$gate_pin

# --- GATEB -------------------------------------------------------------------------------------

mrl::gateb_step $x_n1 $g_a $g_b $bottom $top $y_lo $y_hi $y_step
# I0's drain column to a poly contact M1.b left of D's column, GatPoly under D to TG1's PMOS gate.
mrl::pcont $x_gbpc $y_gbp v
# The Metal1 from the column is as tall as the contact's, which leaves no notch (M1.b).
mrl::rect m1 $x_gb [expr {$y_gbp - $w - $mrl::t::m1_end}] [expr {$x_gbpc + $w}] [expr {$y_gbp + $w + $mrl::t::m1_end}]
mrl::wire poly [list $x_gbpc $y_gbp $g_a $y_gbp]

# --- Pins and inner labels ---------------------------------------------------------------------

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

# ------------------------------------------------------------------------
# mrl_latvbst_1.tcl    VB-ST latch layout
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

mrl::begin mrl_latvbst_1 19 CORE {D GATE Q VDD VSS VDDC}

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
set x_pu   [expr {$g_m2 + $pc_m2}]

# M3 and M2 channels at the top of the Activ
# M3's two contacts sit in its 0.30 um of Activ, which keeps its pitch at Cnt.f.
set m3_w   0.30
set m3_y1  [expr {$n2 - $m3_w}]
set nd_m3  [list [expr {$m3_y1 + $mrl::t::act_cont}] [expr {$n2 - $mrl::t::act_cont}]]
set m2_w   0.15
set m2_y1  [expr {$n2 - $m2_w}]

# Upper NMOS row
# The diodes, M6 and X stand in a row of 0.30 um above the NMOS row. Its top keeps NW.d (0.31) to
# the NWell, and its gates pSD.j (0.30) to the pSD band.
set up_y2  [expr {$mrl::t::well_y - 0.31}]
set up_y1  [expr {$up_y2 - 0.30}]
set uc     [list [expr {$up_y1 + $mrl::t::act_cont}] [expr {$up_y2 - $mrl::t::act_cont}]]
set neck_w 0.15
set pc_n   [expr {$w + $mrl::t::act_cont + $gat_d + $gl2}]

# Upper row columns
# X stands over MS's left end, whose gate end keeps Gat.d to PU's Activ.
set x_x    [expr {$x_pu + $ac + $gat_d + $cap}]
set g_m1c  [expr {$x_x + $pc_n}]
set x_xc2  [expr {$g_m1c + $pc_n}]
set g_m1b  [expr {$x_xc2 + $pc_n}]
set x_xc1  [expr {$g_m1b + $pc_n}]
set g_m1a  [expr {$x_xc1 + $pc_n}]
set x_vdd  [expr {$g_m1a + $pc_n}]
set g_m6   [expr {$x_vdd + $pc}]
set x_y6   [expr {$g_m6 + $pc}]

# MS on its side under the upper row
# Its drain takes no contact and joins X's Activ, Act.c (0.23) above the gate.
set ms_x1  $x_x
set ms_x2  [expr {$ms_x1 + 1.20}]
set ms_y2  [expr {$up_y1 - $mrl::t::act_space}]
set ms_g2  [expr {$ms_y2 - 0.23}]
set ms_g1  [expr {$ms_g2 - $mrl::t::gate_l}]
set ms_c   [list [expr {$ms_g1 - $mrl::t::cont_gate - $mrl::t::cont}] [expr {$ms_g1 - $mrl::t::cont_gate}]]
set ms_y1  [expr {[lindex $ms_c 0] - $mrl::t::act_cont}]
set ms_gy  [expr {($ms_g1 + $ms_g2) / 2.0}]

# MPC and MPQ right of PU, VDD shared
set g_mpc  [expr {$x_pu + $pc}]
set x_pv   [expr {$g_mpc + $pc}]
set g_mpq  [expr {$x_pv + $pc_n}]
set x_pnq  [expr {$g_mpq + $pc}]
set mpq_y1 [expr {$p2 - 0.50}]
set pnq_c  [list [expr {$mpq_y1 + $mrl::t::act_cont}] $mrl::t::dc_hi]

# Heights between the rows
set y_gate   1.10   ;# GATE run from I0 to TG1's NMOS gate, and the pin contact
set y_lo     1.02   ;# GATEB contact on TG2's NMOS gate
set y_jog    1.42   ;# GATE jog from TG1's NMOS gate to TG2's PMOS gate
set y_hi     1.82   ;# GATEB contact on TG1's PMOS gate
set y_step   1.42   ;# GATEB Metal1 step between its two contacts
set y_gbp    1.89   ;# GATEB contact beside I0's drain, GatPoly under D
set y_y      0.57   ;# Y Metal2, under every other run
set y_y6     1.20   ;# Y Via1 on M6's contact, M1.b below NQ's contact
set y_n1lo   0.53   ;# N1 Via1 on the NMOS contact
set y_n1b    1.07   ;# N1 Metal2 lower arm, and its contact on the M4-M5 bridge
set y_xv     1.22   ;# X Metal2 from the upper row to M2's gate
set y_link   1.35   ;# NQ Metal1 link over M3
set y_dpc    1.59   ;# diode gate contacts, Cnt.e (0.14) above the upper row
set y_nq     1.90   ;# NQ Metal2 over the pins, Mn.b below N1's upper Via1 (2.31 - 0.10 - 0.21 - 0.10)
set y_nq1    1.69   ;# NQ Metal2 right of N1's column, and its contact on M6's gate
set y_under  2.12   ;# N1 contact and NQ Via1 under the PMOS row, Cnt.e below it and Mn.b above NQ
set y_n1hi   2.31   ;# N1 Metal2 upper arm, below the VDDC band (template band-m2)
set y_bridge  [expr {$n2 + $gat_d + $gl2}]   ;# M4-M5 and M2-M3 bridges, Gat.d above the Activ
set y_pbridge [expr {$p1 - $gat_d - $gl2}]   ;# N1 bridge to MPC and MPQ, Gat.d below the Activ

# Off-centre poly contacts
# Each pad keeps Gat.b to the next gate, and each Metal1 keeps M1.b to the next column.
set x_gpc  [expr {$g_i2 + $gl2 + $mrl::t::gate_space + $pad}]         ;# GATE on I0's gate, Gat.b right of I2's
set x_nq2  [expr {$g_i0 - $gl2 - $mrl::t::gate_space - $pad}]         ;# NQ on I2's gate, Gat.b left of I0's
set x_gbpc [expr {$x_d - 2 * $w - $mrl::t::m1_space}]                 ;# GATEB, M1.b left of D's column
set x_n1pc [expr {$x_pu - $w - $mrl::t::m1_space - 0.105}]            ;# N1 to MPC and MPQ, M1.b left of PU
set x_m6pc [expr {$x_y6 - 0.14}]                                      ;# NQ on M6's gate, over Y's column
set x_mspc [expr {$ms_x2 + $gat_d + $pad}]                            ;# VSS on MS's gate, Gat.d right of MS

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

# Diode gate g tied to its drain column x on its right
# The contact sits over the column, 0.14 towards the gate, so that its pad keeps Gat.b to the gate
# on the column's other side.
proc diode_gate {g x y1 c1 y} {
    set w [expr {$mrl::t::cont / 2.0}]
    set e [expr {$w + $mrl::t::m1_end}]
    set x_pc [expr {$x - 0.14}]
    mrl::gate $g $y1 $y
    mrl::pcont $x_pc $y v
    mrl::rect m1 [expr {$x_pc - $w}] [expr {$y - $e}] [expr {$x + $w}] [expr {$y + $e}]
    mrl::rect m1 [expr {$x - $w}] $c1 [expr {$x + $w}] $y
}

# -- Activ -----------------------------------------------------------------

# I2 and I0
mrl::diff ndiff [expr {$x_q - $ac}] [expr {$x_gb + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_q - $ac}] [expr {$x_gb + $ac}] $p1 $p2

# TG1, TG2, I3, M5 to M2 and PU, stepped at M3 and M2
set step   [expr {$g_m3 - $l_long / 2.0 - $gat_d}]
set neck1  [expr {$g_m2 - $l_long / 2.0 - $gat_d}]
set neck2  [expr {$g_m2 + $l_long / 2.0 + $gat_d}]
mrl::diff ndiff [expr {$x_d - $ac}] $step $n1 $n2
mrl::diff ndiff $step $neck1 $m3_y1 $n2
mrl::diff ndiff $neck1 $neck2 $m2_y1 $n2
mrl::diff ndiff $neck2 [expr {$x_pu + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_d - $ac}] [expr {$x_vss + $ac}] $p1 $p2

# Upper row, necked at each diode
mrl::diff ndiff [expr {$x_x - $ac}] [expr {$x_vdd - $ac}] [expr {$up_y2 - $neck_w}] $up_y2
foreach x [list $x_x $x_xc2 $x_xc1] {
    mrl::diff ndiff [expr {$x - $ac}] [expr {$x + $ac}] $up_y1 $up_y2
}
mrl::diff ndiff [expr {$x_vdd - $ac}] [expr {$x_y6 + $ac}] $up_y1 $up_y2

# MS, joined to X's Activ
mrl::diff ndiff $ms_x1 $ms_x2 $ms_y1 $ms_y2
mrl::diff ndiff $ms_x1 [expr {$x_x + $ac}] $ms_y2 $up_y1

# MPC and MPQ, necked at MPQ
set pstep  [expr {$g_mpq - $gl2 - $gat_d}]
mrl::diff pdiff [expr {$x_pu - $ac}] $pstep $p1 $p2
mrl::diff pdiff $pstep [expr {$x_pnq + $ac}] $mpq_y1 $p2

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
# M2's gate runs on up to X's contact.
mrl::gate $g_m3 [expr {$m3_y1 - $cap}] [expr {$y_bridge + $gl2}] $l_long
mrl::gate $g_m2 [expr {$m2_y1 - $cap}] [expr {$y_xv + $pad}] $l_long

# MPC and MPQ, fed under the Activ from N1's contact left of PU
mrl::gate $g_mpc [expr {$y_pbridge - $gl2}] $top
mrl::gate $g_mpq [expr {$y_pbridge - $gl2}] $top
mrl::wire poly [list $x_n1pc $y_pbridge $g_mpq $y_pbridge]

# -- Supplies --------------------------------------------------------------

# Straps of I2 and I0, and of I3 and M5
foreach x [list $x_vss0 $x_vss] {
    mrl::strap $x 1 $ns
    mrl::strap $x 0 $ps
}

# MPC and MPQ source
mrl::strap $x_pv 0 $ps

# M1A and M6 drain to VDD
mrl::dcont ndc $x_vdd {*}$uc
to_vdd $x_vdd [lindex $uc 0]

# MS source and gate to VSS
set x1 [expr {$ms_x1 + $mrl::t::act_cont}]
set x2 [expr {$ms_x2 - $mrl::t::act_cont}]
lassign $ms_c c1 c2
mrl::rect ndc $x1 $c1 $x2 $c2
mrl::rect m1 $x1 0 $x2 [expr {$c2 + $mrl::t::m1_end}]
mrl::rect poly [expr {$ms_x1 - $cap}] $ms_g1 $x_mspc $ms_g2
mrl::pcont $x_mspc $ms_gy v
mrl::rect m1 [expr {$x_mspc - $w}] 0 [expr {$x_mspc + $w}] $ms_gy

# -- Drains through both rows ----------------------------------------------

foreach x [list $x_q $x_gb $x_d $x_n2 $x_pu] {
    mrl::strip $x $nd $pd
}

# -- Diodes ----------------------------------------------------------------

# XC2 and XC1 columns
foreach x [list $x_xc2 $x_xc1] {
    mrl::dcont ndc $x {*}$uc
}

# M1C, M1B and M1A, each gate on the column to its right
foreach g [list $g_m1c $g_m1b $g_m1a] x [list $x_xc2 $x_xc1 $x_vdd] {
    diode_gate $g $x [expr {$up_y2 - $neck_w - $cap}] [lindex $uc 0] $y_dpc
}

# -- X ---------------------------------------------------------------------

# Upper row on Metal2 to M2's gate
# X is kept short, because its parasitic capacitance divides the bootstrap that M3 gives it.
mrl::dcont ndc $x_x {*}$uc
mrl::via1 $x_x $y_xv v h
via_pad_v $x_x $y_xv
gate_via $g_m2 $y_xv v
via_pad $g_m2 $y_xv
mrl::wire m2 [list $g_m2 $y_xv $x_x $y_xv]
# This bridge is M3's only link to X. Two fault patches under tests/faults edit these lines.
mrl::wire poly [list $g_m2 $y_bridge $g_m3 $y_bridge]

# -- NQ --------------------------------------------------------------------

# M3 source and drain, linked over M3's gate
mrl::dcont ndc $x_nqa {*}$nd_m3
mrl::dcont ndc $x_nqb {*}$nd_m3
mrl::wire m1 [list $x_nqa [lindex $nd_m3 1] $x_nqa $y_link $x_nqb $y_link $x_nqb [lindex $nd_m3 1]]

# Via1 onto NQ's Metal2
# Above the link the column is as wide as the Via1's pad, which leaves no notch (M1.b).
mrl::rect m1 [expr {$x_nqa - 0.105}] $y_link [expr {$x_nqa + 0.105}] $y_nq1
mrl::via1 $x_nqa $y_nq1 v h

# MPQ drain
mrl::dcont pdc $x_pnq {*}$pnq_c
mrl::rect m1 [expr {$x_pnq - $w}] $y_under [expr {$x_pnq + $w}] [lindex $pnq_c 0]
mrl::via1 $x_pnq $y_under v h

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
# The contact stands over M6's Y column, M1.b above its Metal1, and its own Metal1 runs up for M1.d.
mrl::gate $g_m6 [expr {$up_y1 - $cap}] $y_nq1
gate_via $x_m6pc $y_nq1 v
mrl::rect m1 [expr {$x_m6pc - 0.105}] [expr {$y_nq1 - 0.145}] \
    [expr {$x_m6pc + 0.105}] [expr {$y_nq1 + 0.285}]

# NQ Metal2
# It crosses the pins above y = 1.80 to leave them room for a router's Via1.
mrl::wire m2 [list $x_nq2 $y_nq $x_n1 $y_nq $x_n1 $y_nq1 $x_m6pc $y_nq1]
mrl::wire m2 [list $x_pnq $y_nq1 $x_pnq $y_under]

# -- Y ---------------------------------------------------------------------

# Y is 0.26 wide on Metal1 for M1.d, because N1's poly contact above leaves it no height.
mrl::dcont ndc $x_y {*}$nd
mrl::rect m1 [expr {$x_y - 0.13}] [expr {[lindex $nd 0] - $mrl::t::m1_end}] \
    [expr {$x_y + 0.13}] [expr {[lindex $nd 1] + $mrl::t::m1_end}]
mrl::via1 $x_y $y_y v h

# M6 source
# Its Metal1 runs down past the Activ for M1.d.
mrl::dcont ndc $x_y6 {*}$uc
mrl::via1 $x_y6 $y_y6 v v
mrl::rect m1 [expr {$x_y6 - 0.105}] [expr {$y_y6 - 0.285}] \
    [expr {$x_y6 + 0.105}] [expr {$y_y6 + 0.145}]
mrl::wire m2 [list $x_y $y_y $x_y6 $y_y $x_y6 $y_y6]

# -- N1 --------------------------------------------------------------------

# Arms to the M4-M5 bridge contact
mrl::n1_column $x_n1 $pd $y_n1lo $y_n1hi
mrl::wire m2 [list $x_n1 $y_n1lo $x_n1 $y_n1b $x_y $y_n1b]
gate_via $x_y $y_n1b h
# GatPoly from the pad to M4's gate, so that the two leave no notch under Gat.b.
mrl::rect poly $x_y [expr {$y_n1b - $pad}] $g_m4 [expr {$y_n1b + $pad}]
mrl::rect m1 [expr {$x_y - $w}] $y_n1b [expr {$x_y + $w}] $y_n1hi
mrl::via1 $x_y $y_n1hi v h

# Upper arm on to the gates of MPC and MPQ
mrl::wire m2 [list $x_n1 $y_n1hi $x_n1pc $y_n1hi $x_n1pc $y_under]
gate_via $x_n1pc $y_under v
mrl::rect m1 [expr {$x_n1pc - 0.105}] [expr {$y_under - 0.285}] \
    [expr {$x_n1pc + 0.105}] [expr {$y_under + 0.145}]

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
mrl::tag X m1 $x_x 1.05
mrl::tag Y m1 $x_y 0.42
mrl::tag PU m1 $x_pu 1.50
mrl::tag XC1 m1 $x_xc1 [lindex $uc 0]
mrl::tag XC2 m1 $x_xc2 [lindex $uc 0]

mrl::finish

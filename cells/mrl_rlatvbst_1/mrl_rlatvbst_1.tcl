# ------------------------------------------------------------------------
# mrl_rlatvbst_1.tcl    VB-ST retention latch layout
# ------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

mrl::begin mrl_rlatvbst_1 23 CORE {D GATE SLEEP_B Q VDD VSS VDDC}

# -- Numbers ---------------------------------------------------------------

mrl::row_numbers
mrl::long_gate_numbers

# Contact centre to gate centre beside a neck, with the Activ step Gat.d from the gate (0.285)
set pn [expr {$gl2 + $gat_d + $mrl::t::act_cont + $w}]

# Column positions
set x_enb  [expr {$mrl::t::act_space / 2.0 + $ac}]
set g_g    [expr {$x_enb + $pc}]
set x_na   [expr {$g_g + $pc}]
set g_sb   [expr {$x_na + $pc}]
set x_vss0 [expr {$g_sb + $pc}]
set g_i0   [expr {$x_vss0 + $pc}]
set x_en   [expr {$g_i0 + $pc}]
set x_d    [expr {$x_en + $gap}]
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
set x_pu   [expr {$g_m4 + $gl2 + $gat_d + $ac}]     ;# M2's deck Gat.d right of M4's gate
set g_x    [expr {$x_pu + $pc_m2}]
set x_nqb  [expr {$g_x + $pc_m2}]
set x_x    [expr {$x_nqb + $gap}]
set g_msa  [expr {$x_x + $pc}]
set x_vssm [expr {$g_msa + $pc}]
set g_msb  [expr {$x_vssm + $pc}]
set x_x2   [expr {$g_msb + $pc}]
set g_m1c  [expr {$x_x2 + $pn}]
set x_xc2  [expr {$g_m1c + $pn}]
set g_m1b  [expr {$x_xc2 + $pn}]
set x_xc1  [expr {$g_m1b + $pn}]
set g_m1a  [expr {$x_xc1 + $pn}]
set x_vddc [expr {$g_m1a + $pn}]
set g_m6   [expr {$x_vddc + $pc}]
set x_y6   [expr {$g_m6 + $pc}]
set x_vss2 [expr {$x_y6 + $gap}]
set g_i2   [expr {$x_vss2 + $pc}]
set x_q    [expr {$g_i2 + $pc}]

# MPC and MPQ right of PU, VDDC shared
set g_mpc  [expr {$x_pu + $pc}]
set x_vq   [expr {$g_mpc + $pc}]
set g_mpq  [expr {$x_vq + $pn}]
set x_nqp  [expr {$g_mpq + $pc}]

# Rows of the small NMOS
# M3 (W = 0.30) is a lower deck and M2 an upper deck under one gate, X, with their NQ contacts in
# one column. The upper deck keeps Act.b above M4's Activ. MS takes 0.60 up from the row's bottom,
# and the diodes are 0.15 necks along the top of the row between contact pads of 0.30.
set m3_y1 [expr {$mrl::t::dc_lo - $mrl::t::act_cont}]
set m3_y2 [expr {$m3_y1 + 0.30}]
set m3_nd [list $mrl::t::dc_lo [expr {$m3_y2 - $mrl::t::act_cont}]]
set m2_y1 [expr {$n2 + $mrl::t::act_space}]
set m2_y2 [expr {$m2_y1 + 0.30}]
set m2_nk [expr {$m2_y2 - 0.15}]
set m2_nd [list [expr {$m2_y1 + $mrl::t::act_cont}] [expr {$m2_y2 - $mrl::t::act_cont}]]
set ms_y2 [expr {$n1 + 0.60}]
set ms_nd [list $mrl::t::dc_lo [expr {$ms_y2 - $mrl::t::act_cont}]]
set ms_ns [list [expr {$n1 + $mrl::t::act_cont}] [expr {$ms_y2 - $mrl::t::act_cont}]]
set m1_nk [expr {$n2 - 0.15}]
set m6_y1 [expr {$n2 - 0.30}]
set m6_nd [list [expr {$m6_y1 + $mrl::t::act_cont}] [lindex $nd 1]]

# MPQ channel at the top of the PMOS row
set mpq_y1 [expr {$p2 - 0.50}]
set mpq_pd [list [expr {$mpq_y1 + $mrl::t::act_cont}] [lindex $pd 1]]

# Heights between the rows
set y_gate 1.10     ;# GATE, SLEEP_B and EN contacts, EN GatPoly to TG1's NMOS gate
set y_lo   1.02     ;# ENB contact on TG2's NMOS gate, diode contacts
set y_jog  1.42     ;# EN jog from TG1's NMOS gate to TG2's PMOS gate
set y_hi   1.82     ;# ENB contact on TG1's PMOS gate
set y_step 1.42     ;# ENB Metal1 step between its two contacts
set y_gb   1.76     ;# ENB Metal2, its Metal1 in the NAND, and its contact on I0's gate
set y_n1lo 0.53     ;# N1 Metal2 through the NMOS row
set y_link 0.52     ;# NQ Metal1 under M3, M1.e above the VSS rail
set y_y    0.65     ;# Y Metal2 through the NMOS row
set y_ms   1.12     ;# VSS contact on the gates of MS
set y_nq   1.35     ;# NQ Metal2 and its contacts
set y_x    1.60     ;# X GatPoly, contact and Metal1 link, Gat.b above MS's contact pad
set y_n1pc 1.89     ;# N1 contact on M4's gate
set y_nqj  1.95     ;# NQ Metal1 from MPQ's drain to the column of the decks
set y_n1br 2.10     ;# N1 GatPoly from M4's gate to MPC's and MPQ's
set y_n1hi 2.31     ;# N1 Metal2 below the VDDC band (template band-m2)
set y_bridge [expr {$n2 + $gat_d + $gl2}]                       ;# M4-M5 bridge, Gat.d above the Activ

# N1 upright
# It stands Mn.b right of the Metal2 pad of ENB's Via1 by TG1's PMOS gate, 0.14 left of the N1
# column, which puts it on the Metal2 track at x = 3.12. NQ's Via1 on I3's gate lies 0.46 to its
# right.
set x_c [expr {$x_n1 - 0.14 + 0.145 + $mrl::t::m2_space + $mrl::t::m2_w / 2.0}]

# Off-centre poly contacts
# Their Metal1 keeps M1.b to the contact columns beside them, and their pads keep Gat.b to each
# other.
set m1_clear [expr {2 * $w + $mrl::t::m1_space}]                      ;# contact centre to contact centre, 0.34
set x_gpc  [expr {$x_enb + $m1_clear}]                                ;# GATE, right of ENB's column
set x_sbpc [expr {$x_gpc + 2 * $pad + $mrl::t::gate_space}]           ;# SLEEP_B, Gat.b right of GATE's pad
set x_i0pc [expr {$x_en - $m1_clear}]                                 ;# ENB on I0's gate, left of EN's strip
set x_enpc [expr {$g_i0 + $gl2 + $mrl::t::gate_space + $pad}]         ;# EN, Gat.b right of I0's gate
set x_n1pc [expr {$x_pu - $w - $mrl::t::m1_space - 0.145}]            ;# N1, via pad left of PU's column
set x_nq6  [expr {($x_y6 + $x_vss2) / 2.0}]                           ;# NQ, over the break between M6 and I2

# -- Procedures ------------------------------------------------------------

# Via1 onto the VDDC band
# The Metal1 pad takes its end cap along the column, so that it clears the VDD rail.
proc to_vddc {x} {
    mrl::via1 $x $mrl::t::vddc_y v h
}

# PMOS source on VDDC
proc vddc_source {x pd} {
    mrl::dcont pdc $x {*}$pd
    to_vddc $x
}

# NMOS drain on VDDC, through the empty PMOS row
proc vddc_drain {x nd} {
    set w [expr {$mrl::t::cont / 2.0}]
    mrl::dcont ndc $x {*}$nd
    mrl::rect m1 [expr {$x - $w}] [lindex $nd 0] [expr {$x + $w}] $mrl::t::vddc_y
    to_vddc $x
}

# Metal1 of 0.29 x 0.32 around a Via1 on a poly contact or a one-cut drain, because the pads alone
# are under M1.d (0.09 um2).
proc via_pad {x y} {
    mrl::rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# Poly contact with a Via1, for a gate fed from Metal2
proc gate_via {x y} {
    mrl::pcont $x $y h
    mrl::via1 $x $y h h
    via_pad $x $y
}

# Diode tie from the gate on the left of column x to the column
# The poly contact is shifted 0.14 into the column, so that its pad meets the gate and its Metal1
# keeps M1.b to the column on the gate's far side.
proc diode_tie {x nd y} {
    set w [expr {$mrl::t::cont / 2.0}]
    set top [expr {$y + $w + $mrl::t::m1_end}]
    mrl::pcont [expr {$x - 0.14}] $y v
    mrl::rect m1 [expr {$x - $w}] [lindex $nd 0] [expr {$x + $w}] $top
}

# -- Activ -----------------------------------------------------------------

# NAND and I0
mrl::diff ndiff [expr {$x_enb - $ac}] [expr {$x_en + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_enb - $ac}] [expr {$x_en + $ac}] $p1 $p2

# TG1, TG2, I3, M5, M4 and M3, stepped in to M3's deck
set step [expr {$g_x - $l_long / 2.0 - $gat_d}]
mrl::diff ndiff [expr {$x_d - $ac}] $step $n1 $n2
mrl::diff ndiff $step [expr {$x_nqb + $ac}] $m3_y1 $m3_y2

# M2 deck, with its neck under X
mrl::diff ndiff [expr {$x_pu - $ac}] [expr {$x_nqb + $ac}] $m2_nk $m2_y2
foreach x [list $x_pu $x_nqb] {
    mrl::diff ndiff [expr {$x - $ac}] [expr {$x + $ac}] $m2_y1 $m2_y2
}

# TG1, TG2 and I3
mrl::diff pdiff [expr {$x_d - $ac}] [expr {$x_vss + $ac}] $p1 $p2

# MPC and MPQ, stepped down to MPQ's width
set step_p [expr {$g_mpq - $gl2 - $gat_d}]
mrl::diff pdiff [expr {$x_pu - $ac}] $step_p $p1 $p2
mrl::diff pdiff $step_p [expr {$x_nqp + $ac}] $mpq_y1 $p2

# MS, the diodes and M6
set step_ms [expr {$g_m1c - $gl2 - $gat_d}]
mrl::diff ndiff [expr {$x_x - $ac}] $step_ms $n1 $ms_y2
mrl::diff ndiff $step_ms [expr {$x_y6 + $ac}] $m1_nk $n2
foreach x [list $x_xc2 $x_xc1] {
    mrl::diff ndiff [expr {$x - $ac}] [expr {$x + $ac}] $m6_y1 $n2
}
mrl::diff ndiff [expr {$x_vddc - $ac}] [expr {$x_y6 + $ac}] $m6_y1 $n2

# I2
mrl::diff ndiff [expr {$x_vss2 - $ac}] [expr {$x_q + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_vss2 - $ac}] [expr {$x_q + $ac}] $p1 $p2

# -- Gates -----------------------------------------------------------------

set bottom [expr {$n1 - $cap}]
set top    [expr {$p2 + $cap}]

# NAND, I0, I3 and I2 through both rows
foreach g [list $g_g $g_sb $g_i0 $g_i3 $g_i2] {
    mrl::gate $g $bottom $top
}

# M4 and M5, bridged
mrl::gate $g_m4 $bottom [expr {$y_n1br + $gl2}]
mrl::gate $g_m5 $bottom [expr {$y_bridge + $gl2}]
mrl::wire poly [list $g_m4 $y_bridge $g_m5 $y_bridge]

# MPC and MPQ, joined to M4's gate above the decks
mrl::gate $g_mpc [expr {$y_n1br - $gl2}] $top
mrl::gate $g_mpq [expr {$y_n1br - $gl2}] $top
mrl::wire poly [list $g_m4 $y_n1br $g_mpq $y_n1br]

# M3 and M2, one gate of L = 0.50 through both decks
mrl::gate $g_x [expr {$m3_y1 - $cap}] [expr {$y_x + $gl2}] $l_long

# MS, tied to VSS between its fingers
foreach g [list $g_msa $g_msb] {
    mrl::gate $g $bottom $y_ms
}
mrl::rect poly [expr {$g_msa - $gl2}] [expr {$y_ms - $pad}] [expr {$g_msb + $gl2}] [expr {$y_ms + $pad}]
mrl::pcont $x_vssm $y_ms v

# Diodes, each gate tied to the column on its right
foreach g [list $g_m1c $g_m1b $g_m1a] x [list $x_xc2 $x_xc1 $x_vddc] {
    mrl::gate $g [expr {$m1_nk - $cap}] $y_lo
    diode_tie $x $m6_nd $y_lo
}

# M6, over Y's column to I2's gate
mrl::gate $g_m6 [expr {$m6_y1 - $cap}] $y_nq
mrl::wire poly [list $g_m6 $y_nq $g_i2 $y_nq]

# -- Supplies --------------------------------------------------------------

# VSS straps
foreach x [list $x_vss0 $x_vss $x_vss2] {
    mrl::strap $x 1 $ns
}
mrl::strap $x_vssm 1 $ms_ns
mrl::rect m1 [expr {$x_vssm - $w}] [lindex $ms_ns 1] [expr {$x_vssm + $w}] $y_ms

# VDDC sources of the NAND, I0, I3, MPC and MPQ
# They take the drains' contact area pd, not ps, so that their Metal1 stops M1.b short of the VDD
# rail.
foreach x [list $x_enb $x_vss0 $x_vss $x_vq] {
    vddc_source $x $pd
}

# M1A and M6 drain on VDDC
# Its cut sits in the pad's 0.30, Cnt.c clear of the neck's step beside M1A's gate.
vddc_drain $x_vddc $m6_nd

# I2 source on VDD
mrl::strap $x_vss2 0 $ps

# -- Drains through both rows ----------------------------------------------

foreach x [list $x_en $x_d $x_n2 $x_q] {
    mrl::strip $x $nd $pd
}

# -- ENB -------------------------------------------------------------------

# NAND output to I0's gate
mrl::dcont ndc $x_enb {*}$nd
mrl::dcont pdc $x_na {*}$pd
mrl::wire m1 [list $x_enb [lindex $nd 1] $x_enb $y_gb $x_i0pc $y_gb]
mrl::rect m1 [expr {$x_na - $w}] $y_gb [expr {$x_na + $w}] [lindex $pd 1]
mrl::pcont $x_i0pc $y_gb v

# -- EN --------------------------------------------------------------------

# I0 output to TG1 and TG2
mrl::pcont $x_enpc $y_gate v
mrl::gate $g_a $bottom [expr {$y_jog + $gl2}]
mrl::gate $g_b [expr {$y_jog - $gl2}] $top
mrl::wire poly [list $x_enpc $y_gate $g_a $y_gate]
mrl::wire poly [list $g_a $y_jog $g_b $y_jog]

# -- ENB to the transmission gates -----------------------------------------

set x_gbc [mrl::gateb_cross $x_n1 $g_a $g_b $bottom $top $y_lo $y_hi $y_step $y_gb $x_enb]
# The Via1's Metal1 pad is wider than the step, so it is filled down to the step to leave no notch
# (M1.b).
mrl::rect m1 [expr {$x_gbc - 0.105}] $y_step [expr {$x_gbc + 0.105}] $y_gb

# -- N1 --------------------------------------------------------------------

# C and arm to M4's gate
mrl::n1_column $x_n1 $pd $y_n1lo $y_n1hi
mrl::wire m2 [list $x_n1 $y_n1lo $x_c $y_n1lo $x_c $y_n1hi]
mrl::wire m2 [list $x_n1 $y_n1hi $x_n1pc $y_n1hi $x_n1pc $y_n1pc]
gate_via $x_n1pc $y_n1pc

# -- NQ --------------------------------------------------------------------

# M4's drain under M3 to the column of both decks
mrl::dcont ndc $x_nqa {*}$nd
mrl::dcont ndc $x_nqb {*}$m3_nd
mrl::dcont ndc $x_nqb {*}$m2_nd
mrl::wire m1 [list $x_nqa $y_link $x_nqb $y_link]

# MPQ's drain down to the column
mrl::dcont pdc $x_nqp {*}$mpq_pd
mrl::wire m1 [list $x_nqp [lindex $mpq_pd 0] $x_nqp $y_nqj $x_nqb $y_nqj $x_nqb $y_link]
mrl::via1 $x_nqb $y_nq v h

# Metal2 to the gates of I3, M6 and I2
mrl::rect poly $g_i3 [expr {$y_nq - $pad}] $x_vss [expr {$y_nq + $pad}]
gate_via $x_vss $y_nq
gate_via $x_nq6 $y_nq
mrl::wire m2 [list $x_vss $y_nq $x_nq6 $y_nq]

# -- PU --------------------------------------------------------------------

# MPC's drain straight down to M2's
mrl::dcont pdc $x_pu {*}$pd
mrl::dcont ndc $x_pu {*}$m2_nd
mrl::rect m1 [expr {$x_pu - $w}] [lindex $m2_nd 0] [expr {$x_pu + $w}] [lindex $pd 1]

# -- X ---------------------------------------------------------------------

# MS drains, M1C's source and the gate of M3 and M2
# The gate leaves the decks in GatPoly under NQ's column, and MS's two drains join on Metal1 over
# its VSS contact. X's wiring divides the bootstrap that M3 gives it, so it is kept short.
foreach x [list $x_x $x_x2] {
    mrl::dcont ndc $x {*}$ms_nd
    mrl::rect m1 [expr {$x - $w}] [lindex $ms_nd 0] [expr {$x + $w}] $y_x
}
mrl::wire poly [list $g_x $y_x $x_x $y_x]
mrl::pcont $x_x $y_x h
mrl::wire m1 [list $x_x $y_x $x_x2 $y_x]

# -- XC1 and XC2 -----------------------------------------------------------

foreach x [list $x_xc2 $x_xc1] {
    mrl::dcont ndc $x {*}$m6_nd
}

# -- Y ---------------------------------------------------------------------

mrl::dcont ndc $x_y {*}$nd
mrl::dcont ndc $x_y6 {*}$m6_nd
foreach x [list $x_y $x_y6] {
    mrl::via1 $x $y_y v h
    via_pad $x $y_y
}
mrl::wire m2 [list $x_y $y_y $x_y6 $y_y]

# -- Pins and labels -------------------------------------------------------

# GATE and SLEEP_B contacts below ENB's run
# SLEEP_B's Metal1 stops M1.b above the VSS strap. At 0.16 wide it would hold 0.085 um2, under M1.d
# (0.09), so it is drawn 0.20 wide (0.106 um2).
set pin_top [expr {$y_gb - $w - $mrl::t::m1_space}]
set gate_pin [list [expr {$x_gpc - $w}] [lindex $nd 0] [expr {$x_gpc + $w}] $pin_top]
set sleep_pin [list [expr {$x_sbpc - $w}] [expr {$y_gate - $w - $mrl::t::m1_end}] \
                   [expr {$x_sbpc + $w + 0.04}] $pin_top]
mrl::pcont $x_gpc $y_gate v
mrl::pcont $x_sbpc $y_gate v
mrl::rect m1 {*}$gate_pin
mrl::rect m1 {*}$sleep_pin

mrl::pin D m1 [expr {$x_d - $w}] [lindex $nd 0] [expr {$x_d + $w}] [lindex $pd 1] input signal
mrl::pin GATE m1 {*}$gate_pin input signal
mrl::pin SLEEP_B m1 {*}$sleep_pin input signal
mrl::pin Q m1 [expr {$x_q - $w}] [lindex $nd 0] [expr {$x_q + $w}] [lindex $pd 1] output signal
mrl::tag N1 m2 $x_c 1.50
mrl::tag NQ m1 $x_nqb 0.90
mrl::tag N2 m1 $x_n2 1.89
mrl::tag X m1 $x_x 1.00
mrl::tag Y m1 $x_y 0.45
mrl::tag EN m1 $x_en 1.89
mrl::tag ENB m1 $x_enb 1.00
mrl::tag PU m1 $x_pu 1.60
mrl::tag XC1 m1 $x_xc1 0.65
mrl::tag XC2 m1 $x_xc2 0.65

mrl::finish

# mrl_rlatvbst_1: the VB-ST retention latch on the template. Twenty sites.
#
# The VB-ST latch of mrl_latvbst_1 with its keeper on VDDC: the enable EN = GATE & SLEEP_B (a NAND2
# and an inverter) drives the transmission gates, and MPC, a PMOS gated by N1, feeds M2's drain PU.
# Only I2's PMOS (MP5) takes its source from the VDD rail; every other supply contact is VDDC, through a
# Via1 on the band at y = 2.73.
#
# Columns, left to right (NMOS row / PMOS row); TG1, TG2, I3 and I1 but M1 and M6 share one island
# in each row:
#   NAND, I0  ENB |GATE| NA |SLEEP_B| VSS |ENB| EN       VDDC |GATE| ENB |SLEEP_B| VDDC |ENB| EN
#   TG1+TG2   D |EN| N1 |ENB| N2                          D |ENB| N1 |EN| N2
#   I3, I1    N2 |NQ| VSS |N1| Y |N1| NQ |X| NQ |X| PU     N2 |NQ| VDDC | VDDC |N1| PU
#             MN4     M5    M4    M3    M2               MP4    (no gate)   MPC
#   M1, M6    X |VDDC| VDDC |NQ| Y                        (no PMOS)
#   I2        VSS |NQ| Q                                  VDD |NQ| Q
# Four NMOS islands is the least for these devices: ENB, EN, D, X, PU, Y, Q and VSS each end an odd
# number of NMOS channels (M3 counts twice on NQ), and each island's chain has two ends.
# The PMOS row over M5 is ungated diffusion between two VDDC contacts; M4's gate runs on up as MPC's,
# and the NAND's, I0's, I3's and I2's gates run through both rows. M1 and M6 share their VDDC drain,
# and M6 (W = 0.30) is a step of that island at the top of the row, as M2's neck is. X's column
# stands next to M2's drain, so that X, whose wiring divides the bootstrap, stays short. No PMOS lies
# over M2, M3, M1 or M6.
#
# Metal2 runs at y = 0.53 (N1, lower arm), 0.65 (Y), 1.35 (NQ), 1.76 (ENB) and 2.31 (N1, upper arm,
# below the VDDC band). N1 joins its two contacts through a C that closes at x = 3.12, on the left
# of NQ's Via1 on I3's gate, and its upper arm runs on to the poly contact on M4's gate.
source [file join [file dirname [info script]] .. .. magic mrl.tcl]

mrl::begin mrl_rlatvbst_1 20 CORE {D GATE SLEEP_B Q VDD VSS VDDC}

# --- Numbers ---------------------------------------------------------------------------

mrl::row_numbers
mrl::long_gate_numbers

# VDDC sources use the drains' contact area pd, not ps: their Metal1 stops M1.b short of the VDD rail.

# x of each column. The left island starts at Act.b / 2 from the cell's edge.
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
set g_m3   [expr {$x_nqa + $pc_m3}]
set x_nqb  [expr {$g_m3 + $pc_m3}]
set g_m2   [expr {$x_nqb + $pc_m2}]
set x_pu   [expr {$g_m2 + $pc_m2}]
set x_x    [expr {$x_pu + $gap}]
set g_m1   [expr {$x_x + $pc}]
set x_vddc [expr {$g_m1 + $pc}]
set g_m6   [expr {$x_vddc + $pc}]
set x_y6   [expr {$g_m6 + $pc}]
set x_vss2 [expr {$x_y6 + $gap}]
set g_i2   [expr {$x_vss2 + $pc}]
set x_q    [expr {$g_i2 + $pc}]

# M2's channel: W = 0.15 at the top of the row's Activ. M6's: W = 0.30, also at the top, so that
# Y's contact in it keeps dc_lo.
set m2_w  0.15
set m2_y1 [expr {$n2 - $m2_w}]
set m6_w  0.30
set m6_y1 [expr {$n2 - $m6_w}]
set m6_nd [list [expr {$m6_y1 + $mrl::t::act_cont}] [lindex $nd 1]]

# Heights in the gap between the rows.
set y_gate 1.10     ;# GATE, SLEEP_B and EN: their poly contacts; EN: GatPoly to TG1's NMOS gate
set y_lo   1.02     ;# ENB: poly contact on TG2's NMOS gate; VDDC: poly contact of M1's gate
set y_jog  1.42     ;# EN: the jog from TG1's NMOS gate to TG2's PMOS gate
set y_hi   1.82     ;# ENB: poly contact on TG1's PMOS gate
set y_step 1.42     ;# ENB: the Metal1 step between its two poly contacts
set y_gb   1.76     ;# ENB on Metal2 and its Metal1 run in the NAND; its poly contact on I0's gate
set y_x    1.50     ;# X: its poly contact, Gat.b above M1's contact pad
set y_n1lo 0.53     ;# N1 on Metal2, through the NMOS row
set y_y    0.65     ;# Y on Metal2, through the NMOS row
set y_nq   1.35     ;# NQ on Metal2, its Metal1 link over M3 and its two poly contacts
set y_n1pc 1.89     ;# N1: poly contact on M4's gate
set y_pu   1.89     ;# PU: Metal1 from MPC's drain to M2's
set y_n1hi 2.31     ;# N1 on Metal2, below the VDDC band (template: band-m2)
set y_bridge [expr {$n2 + $gat_d + $gl2}]   ;# GatPoly Gat.d above the Activ: M4 to M5 (N1), M2 to M3 (X)
set y_xrun [expr {$y_lo + $pad + $mrl::t::gate_space + $gl2}]   ;# X: GatPoly to M2's gate, Gat.b above M1's pad

# N1's C: its upright, Mn.b right of the Metal2 pad of ENB's Via1 by TG1's PMOS gate (mrl::gateb_cross,
# 0.14 left of the N1 column), so on the Metal2 track at x = 3.12; NQ's Via1 on I3's gate lies 0.46
# to its right.
set x_c [expr {$x_n1 - 0.14 + 0.145 + $mrl::t::m2_space + $mrl::t::m2_w / 2.0}]
# The poly contacts on I0's gate, M4's gate and the pin gates sit off their gates' centres, so that
# their Metal1 keeps M1.b to the contact columns beside them and their pads keep Gat.b to each other.
set m1_clear [expr {2 * $w + $mrl::t::m1_space}]                      ;# contact centre to contact centre, 0.34
set x_gpc  [expr {$x_enb + $m1_clear}]                                ;# GATE: right of ENB's column
set x_sbpc [expr {$x_gpc + 2 * $pad + $mrl::t::gate_space}]           ;# SLEEP_B: Gat.b right of GATE's pad
set x_i0pc [expr {$x_en - $m1_clear}]                                 ;# ENB on I0's gate: left of EN's strip
set x_enpc [expr {$g_i0 + $gl2 + $mrl::t::gate_space + $pad}]         ;# EN: Gat.b right of I0's gate
set x_n1pc [expr {$x_nqa - $w - $mrl::t::m1_space - 0.145}]           ;# N1: its via pad left of PU's drop
set x_nq6  [expr {($x_y6 + $x_vss2) / 2.0}]   ;# NQ: over the break between M6 and I2

# --- Local drawing procedures ------------------------------------------------------------

# A Via1 onto the VDDC band over a column whose Metal1 reaches y = vddc_y: its Metal1 pad takes the
# end cap along the column, so that it clears the VDD rail (template: Via1 under VDDC).
proc to_vddc {x} {
    mrl::via1 $x $mrl::t::vddc_y v h
}

# A PMOS source on VDDC: its contacts, and a Via1 onto the band.
proc vddc_source {x pd} {
    mrl::dcont pdc $x {*}$pd
    to_vddc $x
}

# An NMOS drain on VDDC: its contacts, Metal1 up through the gap and the empty PMOS row, a Via1.
proc vddc_drain {x nd} {
    set w [expr {$mrl::t::cont / 2.0}]
    mrl::dcont ndc $x {*}$nd
    mrl::rect m1 [expr {$x - $w}] [lindex $nd 0] [expr {$x + $w}] $mrl::t::vddc_y
    to_vddc $x
}

# Metal1 of 0.29 x 0.32 around a Via1 on a poly contact or a one-cut drain: the pads alone are under
# M1.d (0.09 um2).
proc via_pad {x y} {
    mrl::rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# A poly contact with a Via1 on it, for a gate that takes its net from Metal2.
proc gate_via {x y} {
    mrl::pcont $x $y h
    mrl::via1 $x $y h h
    via_pad $x $y
}

# --- Activ -------------------------------------------------------------------------------

# NAND and I0: one island in each row.
mrl::diff ndiff [expr {$x_enb - $ac}] [expr {$x_en + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_enb - $ac}] [expr {$x_en + $ac}] $p1 $p2
# TG1, TG2, I3 and I1 but M1 and M6: W = 0.50 but for M2's neck, which runs Gat.d past M2's gate on
# each side. The PMOS island ends at MPC's drain.
set neck1 [expr {$g_m2 - $l_long / 2.0 - $gat_d}]
set neck2 [expr {$g_m2 + $l_long / 2.0 + $gat_d}]
mrl::diff ndiff [expr {$x_d - $ac}] $neck1 $n1 $n2
mrl::diff ndiff $neck1 $neck2 $m2_y1 $n2
mrl::diff ndiff $neck2 [expr {$x_pu + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_d - $ac}] [expr {$x_nqa + $ac}] $p1 $p2
# M1 and M6: W = 0.50 to Gat.d short of M6's gate, then M6's W = 0.30 at the top.
set step [expr {$g_m6 - $gl2 - $gat_d}]
mrl::diff ndiff [expr {$x_x - $ac}] $step $n1 $n2
mrl::diff ndiff $step [expr {$x_y6 + $ac}] $m6_y1 $n2
# I2.
mrl::diff ndiff [expr {$x_vss2 - $ac}] [expr {$x_q + $ac}] $n1 $n2
mrl::diff pdiff [expr {$x_vss2 - $ac}] [expr {$x_q + $ac}] $p1 $p2

# --- Gates ---------------------------------------------------------------------------------

set bottom [expr {$n1 - $cap}]
set top [expr {$p2 + $cap}]
# Through both rows: the NAND's two gates, I0, I3, M4 with MPC, and I2.
foreach g [list $g_g $g_sb $g_i0 $g_i3 $g_m4 $g_i2] {
    mrl::gate $g $bottom $top
}
# M5 (gate N1): joined to M4's gate just above the Activ; the PMOS row over it has no gate.
mrl::gate $g_m5 $bottom [expr {$y_bridge + $gl2}]
mrl::wire poly [list $g_m4 $y_bridge $g_m5 $y_bridge]
# M2 and M3 (gate X), L = 0.50: each to the height of their bridge. M2's stripe starts Gat.c below
# its neck.
mrl::gate $g_m2 [expr {$m2_y1 - $cap}] [expr {$y_bridge + $gl2}] $l_long
mrl::gate $g_m3 $bottom [expr {$y_bridge + $gl2}] $l_long
# M1 (gate VDDC): up into its poly contact over the VDDC column, below X's GatPoly.
mrl::gate $g_m1 $bottom $y_lo
# M6 (gate NQ): Gat.c below its Activ, up into the gap, then over Y's column to I2's gate.
mrl::gate $g_m6 [expr {$m6_y1 - $cap}] $y_nq
mrl::wire poly [list $g_m6 $y_nq $g_i2 $y_nq]

# --- Supplies ------------------------------------------------------------------------------

# VSS: the NAND's and I0's source, I3's with M5's, I2's.
foreach x [list $x_vss0 $x_vss $x_vss2] {
    mrl::strap $x 1 $ns
}
# VDDC: the PMOS sources of the NAND and I0, of I3, of MPC; the drain of M1 and M6.
foreach x [list $x_enb $x_vss0 $x_vss $x_y] {
    vddc_source $x $pd
}
# Its cut sits as high as M6's, Cnt.c clear of the step in the Activ beside M6's gate.
vddc_drain $x_vddc $m6_nd
# M1's gate: a poly contact over the VDDC column, shifted left onto M1's gate, Metal1 into the column.
mrl::pcont [expr {$x_vddc - 0.14}] $y_lo v
# VDD: I2's PMOS source, the one device on the VDD rail.
mrl::strap $x_vss2 0 $ps

# --- Drains through both rows ----------------------------------------------------------------

# EN, D, N2 and Q.
foreach x [list $x_en $x_d $x_n2 $x_q] {
    mrl::strip $x $nd $pd
}

# --- ENB: the NAND's output -------------------------------------------------------------------

# MNA's drain (NMOS, left end) and MPA's and MPB's (PMOS, the column between them) join on Metal1 at
# y_gb, which runs on to a poly contact on I0's gate. The pin contacts of GATE and SLEEP_B sit below it.
mrl::dcont ndc $x_enb {*}$nd
mrl::dcont pdc $x_na {*}$pd
mrl::wire m1 [list $x_enb [lindex $nd 1] $x_enb $y_gb $x_i0pc $y_gb]
mrl::rect m1 [expr {$x_na - $w}] $y_gb [expr {$x_na + $w}] [lindex $pd 1]
mrl::pcont $x_i0pc $y_gb v

# --- EN: I0's output to TG1's NMOS gate and TG2's PMOS gate -------------------------------------

# A poly contact beside EN's strip (its Metal1 joins the strip), a GatPoly run to TG1's NMOS gate, the jog to TG2's PMOS gate.
mrl::pcont $x_enpc $y_gate v
mrl::gate $g_a $bottom [expr {$y_jog + $gl2}]
mrl::gate $g_b [expr {$y_jog - $gl2}] $top
mrl::wire poly [list $x_enpc $y_gate $g_a $y_gate]
mrl::wire poly [list $g_a $y_jog $g_b $y_jog]

# --- ENB to the transmission gates --------------------------------------------------------------

# TG2's NMOS gate up to a poly contact at y_lo, TG1's PMOS gate down to one at y_hi, each shifted
# towards the N1 column; Metal1 joins them over the EN jog, and Metal2 brings ENB from the NAND.
set x_gbc [mrl::gateb_cross $x_n1 $g_a $g_b $bottom $top $y_lo $y_hi $y_step $y_gb $x_enb]
# The Via1's Metal1 pad is wider than the step: fill down to the step, which leaves no notch (M1.b).
mrl::rect m1 [expr {$x_gbc - 0.105}] $y_step [expr {$x_gbc + 0.105}] $y_gb

# --- N1 ----------------------------------------------------------------------------------------

# A contact in each row, each with a Via1 onto Metal2 (mrl::n1_column), joined by a C; the upper arm
# runs on to a poly contact on M4's gate, which is MPC's too and reaches M5's through the bridge.
mrl::n1_column $x_n1 $pd $y_n1lo $y_n1hi
mrl::wire m2 [list $x_n1 $y_n1lo $x_c $y_n1lo $x_c $y_n1hi]
mrl::wire m2 [list $x_n1 $y_n1hi $x_n1pc $y_n1hi $x_n1pc $y_n1pc]
gate_via $x_n1pc $y_n1pc

# --- NQ ---------------------------------------------------------------------------------------

# M3's source and drain (M2's source, M4's drain), joined on Metal1 over M3's gate; a Via1 on the
# right column puts NQ on Metal2, which reaches I3's gate on the left and M6's and I2's on the right.
mrl::dcont ndc $x_nqa {*}$nd
mrl::dcont ndc $x_nqb {*}$nd
mrl::wire m1 [list $x_nqa [lindex $nd 1] $x_nqa $y_nq $x_nqb $y_nq $x_nqb [lindex $nd 1]]
mrl::via1 $x_nqb $y_nq v h
# I3's gate: a GatPoly stub over the VSS column to a poly contact there.
mrl::rect poly $g_i3 [expr {$y_nq - $pad}] $x_vss [expr {$y_nq + $pad}]
gate_via $x_vss $y_nq
gate_via $x_nq6 $y_nq
mrl::wire m2 [list $x_vss $y_nq $x_nq6 $y_nq]

# --- PU: MPC's drain to M2's -------------------------------------------------------------------

mrl::dcont pdc $x_nqa {*}$pd
mrl::dcont ndc $x_pu {*}$nd
mrl::wire m1 [list $x_nqa [lindex $pd 0] $x_nqa $y_pu $x_pu $y_pu $x_pu [lindex $nd 1]]

# --- X: M1's source to M2's and M3's gates ---------------------------------------------------

# Metal1 from M1's source up to a poly contact above it, then GatPoly left over the PU column,
# down into M2's gate at its right edge; one GatPoly bridge joins M2's gate to M3's. X is kept
# short and its GatPoly narrow: its parasitic capacitance divides the bootstrap that M3 gives it.
mrl::dcont ndc $x_x {*}$nd
mrl::rect m1 [expr {$x_x - $w}] [lindex $nd 0] [expr {$x_x + $w}] $y_x
mrl::pcont $x_x $y_x h
set x_xup [expr {$g_m2 + $l_long / 2.0 - $gl2}]
mrl::wire poly [list $x_x $y_xrun $x_xup $y_xrun $x_xup $y_bridge]
mrl::wire poly [list $g_m2 $y_bridge $g_m3 $y_bridge]

# --- Y -----------------------------------------------------------------------------------------

# The column between M4 and M5 and M6's source, joined on Metal2 through the NMOS row.
mrl::dcont ndc $x_y {*}$nd
mrl::dcont ndc $x_y6 {*}$m6_nd
foreach x [list $x_y $x_y6] {
    mrl::via1 $x $y_y v h
    via_pad $x $y_y
}
mrl::wire m2 [list $x_y $y_y $x_y6 $y_y]

# --- Pins and inner labels ---------------------------------------------------------------------

# GATE and SLEEP_B: poly contacts on the NAND's gates below ENB's run. GATE's Metal1 runs down over
# its gate into the NMOS row. SLEEP_B's stops M1.b above the VSS strap; 0.16 wide it would hold
# 0.085 um2, under M1.d (0.09), so it is 0.20 wide (0.106 um2).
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
mrl::tag NQ m1 $x_nqa 1.00
mrl::tag N2 m1 $x_n2 1.89
mrl::tag X m1 $x_x 1.00
mrl::tag Y m1 $x_y 0.45
mrl::tag EN m1 $x_en 1.89
mrl::tag ENB m1 $x_enb 1.00
mrl::tag PU m1 $x_pu 1.20

mrl::finish

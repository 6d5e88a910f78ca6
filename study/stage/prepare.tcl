# ------------------------------------------------------------------------
# prepare.tcl    stage study variants of the VB-ST cells
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. variants.tcl]

# -- Stage devices ---------------------------------------------------------

# Line index of each stage device, and the nets the variants need
proc stage_devices {lines port} {
    set supply [variants::net $lines $port]
    set vss [variants::net $lines VSS]
    set x [variants::net $lines X]
    set nq [variants::net $lines NQ]
    set n1 [variants::net $lines N1]
    set n2 [variants::net $lines N2]

    # M1 chain, supply to X
    set m1a [variants::find $lines M1A sg13_lv_nmos -size {0.15 0.13} -nets [list $supply $supply *]]
    set xc1 [variants::other_net $lines $m1a $supply]
    set m1b [variants::find $lines M1B sg13_lv_nmos -size {0.15 0.13} -nets [list $xc1 $xc1 *]]
    set xc2 [variants::other_net $lines $m1b $xc1]
    set m1c [variants::find $lines M1C sg13_lv_nmos -size {0.15 0.13} -nets [list $xc2 $xc2 $x]]

    # Bleeder, bootstrap and pull-up
    # MS may be drawn in fingers, as in mrl_rlatvbst_1.
    set ms [variants::fingers $lines MS sg13_lv_nmos {1.20 0.13} [list $x $vss $vss]]
    set m2 [variants::find $lines M2 sg13_lv_nmos -size {0.15 0.50} -nets [list * $x $nq]]
    set pu [variants::other_net $lines $m2 $nq]
    set m3 [variants::find $lines M3 sg13_lv_nmos -size {0.30 0.50} -nets [list $nq $x $nq]]
    set mpc [variants::find $lines MPC sg13_lv_pmos -size {0.72 0.13} -nets [list $pu $n1 $supply]]
    set mpq [variants::find $lines MPQ sg13_lv_pmos -size {0.50 0.13} -nets [list $nq $n1 $supply]]

    set widths [lmap index $ms {variants::param_um [lindex $lines $index] w}]
    dict create supply $supply x $x nq $nq n2 $n2 pu $pu body [variants::net $lines VDDC] \
        m1a $m1a m1b $m1b m1c $m1c ms $ms ms_widths $widths m2 $m2 m3 $m3 mpc $mpc mpq $mpq
}

# -- Variants --------------------------------------------------------------

# Edits of each variant, as a dict from variant to {edits added}
proc stage_variants {devices} {
    dict with devices {}
    set diode [list terminals [list $supply $supply $x]]

    # Paper, one diode from the supply to X
    set paper [dict create $m1a [list {*}$diode size {0.50u 0.13u}] $m2 [list net [list $pu $supply]] \
                   $m3 {size {0.50u 0.50u}}]
    foreach index [list $m1b $m1c {*}$ms $mpc $mpq] {
        dict set paper $index {drop {}}
    }

    # Paper with MPC feeding M2
    set with_mpc [dict remove $paper $mpc $m2]

    # HV diode for M1
    set hv_m1 [dict replace $with_mpc $m1a [list {*}$diode model sg13_hv_nmos size {0.30u 1.00u}]]

    # Restorer PMOS on NQ, gated by N2, and MS's fingers halved to 0.60 um in all
    set restorer [dict create $m1a [list {*}$diode model sg13_hv_nmos size {0.40u 1.05u}] \
                      $m3 {size {0.25u 0.45u}} $m2 {size {0.35u 0.13u}}]
    foreach index $ms width $ms_widths {
        dict set restorer $index [list size [list [format %gu [expr {$width / 2}]] 0.13u]]
    }
    foreach index [list $m1b $m1c $mpq] {
        dict set restorer $index {drop {}}
    }
    set mpr "XMPR $nq $n2 $supply $body sg13_lv_pmos w=0.30u l=0.30u"

    dict create library {{} {}} paper [list $paper {}] mpc [list $with_mpc {}] \
        hv_m1 [list $hv_m1 {}] restorer [list $restorer [list $mpr]]
}

# -- Main ------------------------------------------------------------------

proc main {} {
    set out [open stage_variants.spice w]
    puts $out "* Variants of mrl_latvbst_1 and mrl_rlatvbst_1, written by study/stage/prepare.tcl from the"
    puts $out "* extracted netlists."
    foreach {cell tag port} {mrl_latvbst_1 lat VDD mrl_rlatvbst_1 ret VDDC} {
        set lines [variants::read_netlist $cell.spice $cell]
        if {[catch {stage_devices $lines $port} devices]} {
            error "$cell: $devices"
        }
        dict for {variant entry} [stage_variants $devices] {
            lassign $entry edits added
            puts $out [variants::write_variant $lines $cell ${tag}_$variant $edits $added]
        }
    }
    close $out
}

if {[catch main message]} {
    puts stderr "prepare: $message"
    exit 1
}

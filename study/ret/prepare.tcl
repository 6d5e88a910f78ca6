# ------------------------------------------------------------------------
# prepare.tcl    retention study variants of mrl_rlatvbst_1
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. variants.tcl]

proc main {} {
    set lines [variants::read_netlist mrl_rlatvbst_1.spice mrl_rlatvbst_1]

    # M2, PU and VDDC
    set nq [variants::net $lines NQ]
    set x [variants::net $lines X]
    set vddc [variants::net $lines VDDC]
    set m2 [variants::find $lines M2 sg13_lv_nmos -size {0.15 0.50} -nets [list * $x $nq]]
    set pu [variants::other_net $lines $m2 $nq]

    # As drawn, and with M2's drain moved from PU to VDDC, where MPC then drives PU alone
    set out [open ret_variants.spice w]
    puts $out "* Variants of mrl_rlatvbst_1, written by study/ret/prepare.tcl from the extracted netlist."
    puts $out [variants::write_variant $lines mrl_rlatvbst_1 ret_cut {}]
    puts $out [variants::write_variant $lines mrl_rlatvbst_1 ret_nocut [dict create $m2 [list net [list $pu $vddc]]]]
    close $out
}

if {[catch main message]} {
    puts stderr "prepare: $message"
    exit 1
}

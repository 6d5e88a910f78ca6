# ------------------------------------------------------------------------
# prepare.tcl    retention study variants of mrl_rlatvbst_1
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. variants.tcl]

proc main {} {
    set lines [variants::lines [variants::read_text mrl_rlatvbst_1.spice] mrl_rlatvbst_1]

    # M2 and VDDC
    set m2 [variants::find_device $lines sg13_lv_nmos 0.15 0.50 M2]
    lassign [lrange [lindex $lines $m2] 1 3] - gate source
    set vddc [variants::net $lines VDDC]

    # As drawn, and with M2's drain on VDDC
    set out [open ret_variants.spice w]
    puts $out "* Variants of mrl_rlatvbst_1, written by study/ret/prepare.tcl from the extracted netlist."
    puts $out [variants::write_variant $lines mrl_rlatvbst_1 ret_cut {}]
    puts $out [variants::write_variant $lines mrl_rlatvbst_1 ret_nocut \
                   [dict create $m2 [list terminals [list $vddc $gate $source]]]]
    close $out
}

if {[catch main message]} {
    puts stderr "prepare: $message"
    exit 1
}

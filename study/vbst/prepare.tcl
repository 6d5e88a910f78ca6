# ------------------------------------------------------------------------
# prepare.tcl    VB-ST study variants of mrl_latvbst_1
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. variants.tcl]

proc main {} {
    set lines [variants::read_netlist mrl_latvbst_1.spice mrl_latvbst_1]

    # Devices and nets
    set x [variants::net $lines X]
    set y [variants::net $lines Y]
    set nq [variants::net $lines NQ]
    set m2 [variants::find $lines M2 sg13_lv_nmos -size {0.15 0.50}]
    set m3 [variants::find $lines M3 sg13_lv_nmos -size {0.30 0.50}]

    # M2 takes the parameters w2 and l2. Only device lines change, so the wiring capacitance and
    # M2's diffusion areas stay as drawn.
    set size [list size [list "\{w2\}" "\{l2\}"]]

    set out [open vbst_variants.spice w]
    puts $out "* Variants of mrl_latvbst_1, written by study/vbst/prepare.tcl from the extracted netlist."
    # M3's plate and gate in each variant
    foreach {name plate gate} [list vbst_nq $nq $x vbst_y $y $x vbst_cut $nq $nq] {
        set edits [dict create $m2 $size $m3 [list terminals [list $plate $gate $plate]]]
        puts $out [variants::write_variant $lines mrl_latvbst_1 $name $edits]
    }
    close $out
}

if {[catch main message]} {
    puts stderr "prepare: $message"
    exit 1
}

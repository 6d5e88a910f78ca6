# ------------------------------------------------------------------------
# vbst_variants.test    netlist variants of the VB-ST and retention studies
# ------------------------------------------------------------------------

package require tcltest 2.5

namespace eval vbst_test {
    variable root $::mrl_root
    variable dir [tcltest::makeDirectory vbst_test]

    # VB-ST prepare on one case
    proc prepare {case} {
        variable root
        variable dir
        set folder [file join $dir $case]
        file delete -force $folder
        file mkdir $folder
        if {$case ne "missing"} {
            file copy [file join $root tests cases vbst $case.spice] [file join $folder mrl_latvbst_1.spice]
        }
        set here [pwd]
        cd $folder
        set status [catch {exec tclsh [file join $root study vbst prepare.tcl] tt 2>@1} output]
        cd $here
        set text ""
        if {[file exists [file join $folder vbst_variants.spice]]} {
            set in [open [file join $folder vbst_variants.spice] r]
            set text [read $in]
            close $in
        }
        list $status $output $text
    }

    # Device line of a variant
    proc device {text subckt name} {
        set inside 0
        foreach line [split $text \n] {
            if {[string match ".subckt $subckt *" $line]} {set inside 1}
            if {$inside && [lindex $line 0] eq $name} {return $line}
            if {[string match ".ends*" $line]} {set inside 0}
        }
        return ""
    }
}

# -- VB-ST study -----------------------------------------------------------

tcltest::test vbst-1 {M3's terminals in each variant: drawn, on Y, cut from X} -body {
    lassign [vbst_test::prepare ok] status output text
    set found [list $status]
    foreach subckt {vbst_nq vbst_y vbst_cut} {
        lappend found [lrange [vbst_test::device $text $subckt X2] 1 3]
    }
    set found
} -result {0 {nq x nq} {y x y} {nq nq nq}}

tcltest::test vbst-2 {M2 takes w2 and l2 in each variant, and no other device changes} -body {
    lassign [vbst_test::prepare ok] status output text
    set found {}
    foreach subckt {vbst_nq vbst_y vbst_cut} {
        set m2 [vbst_test::device $text $subckt X1]
        lappend found [lsearch -inline $m2 w=*] [lsearch -inline $m2 l=*] \
            [lsearch -inline [vbst_test::device $text $subckt X4] l=*]
    }
    list $status [lsort -unique $found]
} -result {0 {l=0.13u l={l2} w={w2}}}

tcltest::test vbst-3 {a missing netlist fails} -body {
    lassign [vbst_test::prepare missing] status output
    list $status [string match "*no netlist*" $output]
} -result {1 1}

tcltest::test vbst-4 {no device of M3's size fails} -body {
    lassign [vbst_test::prepare no_m3] status output
    list $status [string match "*M3: 0 sg13_lv_nmos*" $output]
} -result {1 1}

tcltest::test vbst-5 {two devices of M3's size fail} -body {
    lassign [vbst_test::prepare two_m3] status output
    list $status [string match "*M3: 2 sg13_lv_nmos*" $output]
} -result {1 1}

tcltest::test vbst-6 {a netlist of another cell fails} -body {
    lassign [vbst_test::prepare other_cell] status output
    list $status [string match "*no subcircuit mrl_latvbst_1*" $output]
} -result {1 1}

tcltest::test vbst-7 {a garbled netlist fails} -body {
    lindex [vbst_test::prepare garbled] 0
} -result 1

# -- Retention study -------------------------------------------------------

namespace eval vbst_test {
    # Retention prepare on one case
    proc prepare_ret {case} {
        variable root
        variable dir
        set folder [file join $dir ret_$case]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $root tests cases ret $case.spice] [file join $folder mrl_rlatvbst_1.spice]
        set here [pwd]
        cd $folder
        set status [catch {exec tclsh [file join $root study ret prepare.tcl] tt 2>@1} output]
        cd $here
        set text ""
        if {[file exists [file join $folder ret_variants.spice]]} {
            set in [open [file join $folder ret_variants.spice] r]
            set text [read $in]
            close $in
        }
        list $status $output $text
    }
}

tcltest::test vbst-8 {the retention study moves M2's drain from PU to VDDC in ret_nocut alone} -body {
    lassign [vbst_test::prepare_ret ok] status output text
    list $status [lrange [vbst_test::device $text ret_cut X2] 1 3] \
        [lrange [vbst_test::device $text ret_nocut X2] 1 3] [lrange [vbst_test::device $text ret_nocut X1] 1 3]
} -result {0 {pu x nq} {VDDC x nq} {pu n1 VDDC}}

tcltest::test vbst-9 {the retention study fails with no device of M2's size} -body {
    lassign [vbst_test::prepare_ret no_m2] status output
    list $status [string match "*M2: 0 sg13_lv_nmos*" $output]
} -result {1 1}

# ------------------------------------------------------------------------
# vbst_variants.test    netlist variants of the VB-ST, retention and stage studies
# ------------------------------------------------------------------------

package require tcltest 2.5

namespace eval vbst_test {
    variable root $::mrl_root
    variable dir [tcltest::makeDirectory vbst_test]

    # A study's prepare.tcl in a fresh folder, on case files copied under the names given
    proc run_prepare {study folder files written} {
        variable root
        variable dir
        set folder [file join $dir $folder]
        file delete -force $folder
        file mkdir $folder
        foreach {case name} $files {
            file copy [file join $root tests cases $case] [file join $folder $name]
        }
        set here [pwd]
        cd $folder
        set status [catch {exec tclsh [file join $root study $study prepare.tcl] tt 2>@1} output]
        cd $here
        set text ""
        if {[file exists [file join $folder $written]]} {
            set in [open [file join $folder $written] r]
            set text [read $in]
            close $in
        }
        list $status $output $text
    }

    # VB-ST prepare on one case
    proc prepare {case} {
        set files [expr {$case eq "missing" ? {} : [list vbst/$case.spice mrl_latvbst_1.spice]}]
        run_prepare vbst $case $files vbst_variants.spice
    }

    # Lines of one variant
    proc variant {text subckt} {
        set inside 0
        set found {}
        foreach line [split $text \n] {
            if {[string match ".subckt $subckt *" $line]} {set inside 1}
            if {$inside} {lappend found $line}
            if {[string match ".ends*" $line]} {set inside 0}
        }
        return $found
    }

    # Device line of a variant
    proc device {text subckt name} {
        foreach line [variant $text $subckt] {
            if {[lindex $line 0] eq $name} {return $line}
        }
        return ""
    }

    # Drain, gate, source and model of a device, and its size in um
    proc shape {line} {
        if {$line eq ""} {return none}
        regexp {\mw=([0-9.]+)u} $line - w
        regexp {\ml=([0-9.]+)u} $line - l
        list {*}[lrange $line 1 3] [lindex $line 5] [expr {$w + 0}] [expr {$l + 0}]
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

tcltest::test vbst-3 {a missing netlist fails, naming the cell} -body {
    lassign [vbst_test::prepare missing] status output
    list $status [string match "*mrl_latvbst_1: no netlist*" $output]
} -result {1 1}

tcltest::test vbst-4 {no device of M3's size fails} -body {
    lassign [vbst_test::prepare no_m3] status output
    list $status [string match "*M3: 0 sg13_lv_nmos of W 0.30 um and L 0.50 um*" $output]
} -result {1 1}

tcltest::test vbst-5 {two devices of M3's size fail} -body {
    lassign [vbst_test::prepare two_m3] status output
    list $status [string match "*M3: 2 sg13_lv_nmos*" $output]
} -result {1 1}

tcltest::test vbst-6 {a netlist of another cell fails} -body {
    lassign [vbst_test::prepare other_cell] status output
    list $status [string match "*no subcircuit mrl_latvbst_1*" $output]
} -result {1 1}

tcltest::test vbst-7 {a garbled netlist fails, naming the cell} -body {
    lassign [vbst_test::prepare garbled] status output
    list $status [string match "*mrl_latvbst_1:*" $output]
} -result {1 1}

# -- Retention study -------------------------------------------------------

namespace eval vbst_test {
    proc prepare_ret {case} {
        run_prepare ret ret_$case [list ret/$case.spice mrl_rlatvbst_1.spice] ret_variants.spice
    }
}

tcltest::test vbst-8 {the retention study moves M2 from PU to VDDC in ret_nocut alone, drain and source swapped} -body {
    lassign [vbst_test::prepare_ret ok] status output text
    list $status [lrange [vbst_test::device $text ret_cut X2] 1 3] \
        [lrange [vbst_test::device $text ret_nocut X2] 1 3] [lrange [vbst_test::device $text ret_nocut X1] 1 3]
} -result {0 {nq x pu} {nq x VDDC} {pu n1 VDDC}}

tcltest::test vbst-9 {the retention study fails with no device of M2's size} -body {
    lassign [vbst_test::prepare_ret no_m2] status output
    list $status [string match "*M2: 0 sg13_lv_nmos*" $output]
} -result {1 1}

# -- Netlist edits ---------------------------------------------------------

source [file join $vbst_test::root study variants.tcl]

namespace eval vbst_test {
    proc case_lines {} {
        variable root
        variants::read_netlist [file join $root tests cases vbst ok.spice] mrl_latvbst_1
    }
}

tcltest::test vbst-10 {a device is found by its nets, with drain and source either way round} -body {
    set lines [vbst_test::case_lines]
    list [lindex [lindex $lines [variants::find $lines MPQ sg13_lv_pmos -nets {nq n1 VDD}]] 0] \
        [lindex [lindex $lines [variants::find $lines MPC sg13_lv_pmos -size {0.72 0.13} -nets {pu N1 VDD}]] 0] \
        [lindex [lindex $lines [variants::find $lines M1C sg13_lv_nmos -nets {* a_3_2# X}]] 0]
} -result {X10 X9 X7}

tcltest::test vbst-11 {nets that match no device fail} -body {
    set lines [vbst_test::case_lines]
    list [catch {variants::find $lines MPC sg13_lv_pmos -nets {pu n2 VDD}} message] $message
} -result {1 {MPC: 0 sg13_lv_pmos on pu n2 VDD, not one}}

tcltest::test vbst-12 {nets that match two devices fail} -body {
    set lines [vbst_test::case_lines]
    list [catch {variants::find $lines PMOS sg13_lv_pmos -size {0.72 0.13} -nets {* * VDD}} message] $message
} -result {1 {PMOS: 2 sg13_lv_pmos of W 0.72 um and L 0.13 um on * * VDD, not one}}

tcltest::test vbst-13 {a dropped device leaves its line out} -body {
    set lines [vbst_test::case_lines]
    set mpq [variants::find $lines MPQ sg13_lv_pmos -nets {nq n1 VDD}]
    set text [variants::write_variant $lines mrl_latvbst_1 no_mpq [dict create $mpq {drop {}}]]
    list [vbst_test::shape [vbst_test::device $text no_mpq X10]] [vbst_test::shape [vbst_test::device $text no_mpq X9]]
} -result {none {pu n1 VDD sg13_lv_pmos 0.72 0.13}}

tcltest::test vbst-14 {an added line goes in before .ends} -body {
    set lines [vbst_test::case_lines]
    set text [variants::write_variant $lines mrl_latvbst_1 added {} [list "XMPR nq n2 VDD VDDC sg13_lv_pmos w=0.30u l=0.30u"]]
    set body [vbst_test::variant $text added]
    list [lindex $body end-1] [lindex $body end]
} -result {{XMPR nq n2 VDD VDDC sg13_lv_pmos w=0.30u l=0.30u} {.ends added}}

tcltest::test vbst-15 {a model change keeps the nets and takes the new size} -body {
    set lines [vbst_test::case_lines]
    set m1a [variants::find $lines M1A sg13_lv_nmos -size {0.15 0.13} -nets {VDD VDD *}]
    set text [variants::write_variant $lines mrl_latvbst_1 hv \
                  [dict create $m1a {model sg13_hv_nmos size {0.30u 1.00u}}]]
    set line [vbst_test::device $text hv X0]
    list [vbst_test::shape $line] [lsearch -inline $line ad=*]
} -result {{VDD VDD a_1_2# sg13_hv_nmos 0.3 1.0} ad=50f}

tcltest::test vbst-16 {a net edit moves a swapped source, and a diode's gate stays} -body {
    set lines [vbst_test::case_lines]
    set mpq [variants::find $lines MPQ sg13_lv_pmos -nets {nq n1 VDD}]
    set m1a [variants::find $lines M1A sg13_lv_nmos -nets {VDD VDD *}]
    set text [variants::write_variant $lines mrl_latvbst_1 moved \
                  [dict create $mpq {net {VDD PU}} $m1a {net {vdd VDDC}}]]
    list [vbst_test::shape [vbst_test::device $text moved X10]] [vbst_test::shape [vbst_test::device $text moved X0]]
} -result {{PU n1 nq sg13_lv_pmos 0.5 0.13} {VDDC VDD a_1_2# sg13_lv_nmos 0.15 0.13}}

tcltest::test vbst-17 {a net left with capacitors alone is tied to VSS, and a used net is not} -body {
    set lines [vbst_test::case_lines]
    set edits [dict create]
    foreach name {X9 X10 X1} {
        dict set edits [lsearch -regexp $lines "^$name "] {drop {}}
    }
    set text [variants::write_variant $lines mrl_latvbst_1 tied $edits]
    lsearch -all -inline [vbst_test::variant $text tied] Rfloat*
} -result {{Rfloat0 pu VSS 1T}}

tcltest::test vbst-18 {a device line with no model fails, naming the cell} -body {
    list [catch {variants::lines ".subckt mrl_latvbst_1 D Q\nX1 a b c\n.ends" mrl_latvbst_1} message] $message
} -result {1 {mrl_latvbst_1: a device line with no model: X1 a b c}}

tcltest::test vbst-19 {a subcircuit with no .ends fails, naming the cell} -body {
    list [catch {variants::lines ".subckt mrl_latvbst_1 D Q\nX1 a b c d e sg13_lv_nmos w=1u l=1u" mrl_latvbst_1} message] \
        $message
} -result {1 {mrl_latvbst_1: the subcircuit mrl_latvbst_1 has no .ends}}

# -- Stage study -----------------------------------------------------------

namespace eval vbst_test {
    # Stage prepare on a case of mrl_latvbst_1 and the retention case
    proc prepare_stage {case} {
        set files [list vbst/ok.spice mrl_latvbst_1.spice ret/ok.spice mrl_rlatvbst_1.spice]
        if {$case eq "missing"} {
            set files [lrange $files 0 1]
        } elseif {$case ne "ok"} {
            set files [lreplace $files 0 0 stage/$case.spice]
        }
        run_prepare stage stage_$case $files stage_variants.spice
    }

    # Shape of each stage device of one variant, by the case's device names
    proc stage_shape {text subckt names} {
        lmap name $names {shape [device $text $subckt $name]}
    }

    # Case device names of M1A, M1B, M1C, MS, M2, M3, MPC and MPQ. The retention case has MS in two
    # fingers, X6 and X11.
    variable lat_names {X0 X6 X7 X8 X1 X2 X9 X10}
    variable ret_names {X0 X4 X5 X6 X11 X2 X3 X1 X7}
}

tcltest::test vbst-20 {the library variant is the cell as drawn} -body {
    lassign [vbst_test::prepare_stage ok] status output text
    set drawn [lsearch -all -inline -regexp [vbst_test::case_lines] {^[XC]}]
    set body [lsearch -all -inline -regexp [vbst_test::variant $text lat_library] {^[XC]}]
    list $status [llength $body] [expr {[lmap line $drawn {join $line}] eq [lmap line $body {join $line}]}]
} -result {0 17 1}

tcltest::test vbst-21 {paper: one LV diode of 0.50/0.13 to X, M2 on the supply, M3 0.50/0.50, no chain, MS, MPC or MPQ} -body {
    lassign [vbst_test::prepare_stage ok] status output text
    list $status [vbst_test::stage_shape $text lat_paper $vbst_test::lat_names] \
        [vbst_test::stage_shape $text ret_paper $vbst_test::ret_names]
} -result {0 {{VDD VDD x sg13_lv_nmos 0.5 0.13} none none none {VDD x nq sg13_lv_nmos 0.15 0.5} {nq x nq sg13_lv_nmos 0.5 0.5} none none} {{VDDC VDDC x sg13_lv_nmos 0.5 0.13} none none none none {nq x VDDC sg13_lv_nmos 0.15 0.5} {nq x nq sg13_lv_nmos 0.5 0.5} none none}}

tcltest::test vbst-22 {mpc: the paper's stage with M2 on PU and MPC, no MPQ} -body {
    lassign [vbst_test::prepare_stage ok] status output text
    list $status [vbst_test::stage_shape $text lat_mpc $vbst_test::lat_names]
} -result {0 {{VDD VDD x sg13_lv_nmos 0.5 0.13} none none none {pu x nq sg13_lv_nmos 0.15 0.5} {nq x nq sg13_lv_nmos 0.5 0.5} {pu n1 VDD sg13_lv_pmos 0.72 0.13} none}}

tcltest::test vbst-23 {hv_m1: mpc with M1 an HV NMOS of 0.30/1.00} -body {
    lassign [vbst_test::prepare_stage ok] status output text
    list $status [vbst_test::stage_shape $text lat_hv_m1 $vbst_test::lat_names]
} -result {0 {{VDD VDD x sg13_hv_nmos 0.3 1.0} none none none {pu x nq sg13_lv_nmos 0.15 0.5} {nq x nq sg13_lv_nmos 0.5 0.5} {pu n1 VDD sg13_lv_pmos 0.72 0.13} none}}

tcltest::test vbst-24 {restorer: HV M1 0.40/1.05, MS 0.60 in all, M3 0.25/0.45, M2 0.35/0.13, MPC, no MPQ, and the restorer on NQ} -body {
    lassign [vbst_test::prepare_stage ok] status output text
    list $status [vbst_test::stage_shape $text ret_restorer $vbst_test::ret_names] \
        [vbst_test::shape [vbst_test::device $text ret_restorer XMPR]] \
        [vbst_test::shape [vbst_test::device $text lat_restorer XMPR]]
} -result {0 {{VDDC VDDC x sg13_hv_nmos 0.4 1.05} none none {x VSS VSS sg13_lv_nmos 0.3 0.13} {VSS VSS x sg13_lv_nmos 0.3 0.13} {nq x pu sg13_lv_nmos 0.35 0.13} {nq x nq sg13_lv_nmos 0.25 0.45} {pu n1 VDDC sg13_lv_pmos 0.72 0.13} none} {nq n2 VDDC sg13_lv_pmos 0.3 0.3} {nq n2 VDD sg13_lv_pmos 0.3 0.3}}

tcltest::test vbst-25 {the chain's inner nets are tied in each variant that drops the chain, and PU where nothing holds it} -body {
    lassign [vbst_test::prepare_stage ok] status output text
    set found [list $status]
    foreach subckt {lat_library lat_paper lat_mpc ret_restorer} {
        lappend found [lmap line [lsearch -all -inline [vbst_test::variant $text $subckt] Rfloat*] {lindex $line 1}]
    }
    set found
} -result {0 {} {a_1_2# a_3_2# pu} {a_1_2# a_3_2#} {a_5_1# a_7_1#}}

tcltest::test vbst-26 {the stage study fails without the retention latch's netlist, naming it} -body {
    lassign [vbst_test::prepare_stage missing] status output
    list $status [string match "*mrl_rlatvbst_1: no netlist*" $output]
} -result {1 1}

tcltest::test vbst-27 {two PMOS that could be MPC fail, naming the cell} -body {
    lassign [vbst_test::prepare_stage two_mpc] status output
    list $status [string match "*mrl_latvbst_1: MPC: 2 sg13_lv_pmos of W 0.72 um and L 0.13 um on pu n1 VDD*" $output]
} -result {1 1}

tcltest::test vbst-28 {a cell without MS fails, naming the cell} -body {
    lassign [vbst_test::prepare_stage no_ms] status output
    list $status [string match "*mrl_latvbst_1: MS: 0 sg13_lv_nmos*" $output]
} -result {1 1}

tcltest::test vbst-29 {MS's fingers are found by their sum, and a sum short of the width fails} -body {
    set lines [variants::read_netlist [file join $vbst_test::root tests cases ret ok.spice] mrl_rlatvbst_1]
    set fingers [variants::fingers $lines MS sg13_lv_nmos {1.20 0.13} {x VSS VSS}]
    list [lmap index $fingers {lindex [lindex $lines $index] 0}] \
        [catch {variants::fingers $lines MS sg13_lv_nmos {1.80 0.13} {x VSS VSS}} message] $message
} -result {{X6 X11} 1 {MS: 2 sg13_lv_nmos of L 0.13 um on x VSS VSS, 1.20 um wide in all, not 1.80 um}}

tcltest::test vbst-30 {a cell whose MPQ is still on PU fails, naming the cell} -body {
    lassign [vbst_test::prepare_stage mpq_on_pu] status output
    list $status [string match "*mrl_latvbst_1: MPQ: 0 sg13_lv_pmos of W 0.50 um and L 0.13 um on nq n1 VDD*" $output]
} -result {1 1}

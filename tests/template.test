# ------------------------------------------------------------------------
# template.test    tests of the template rule check
# ------------------------------------------------------------------------

package require tcltest 2.5

source [file join $::mrl_root template check.tcl]

namespace eval mrl::test {
    variable cases [file join $::mrl_root tests cases]
    variable number 0
}

# Source at the global level, because mrl.tcl names its namespace relative to the caller's.
proc mrl::test::restore {} {
    uplevel #0 [list source [file join $::mrl_root template mrl.tcl]]
}

proc mrl::test::rules {} {
    return [mrl::read_rules [file join $mrl::test::cases rules.json]]
}

# Violations of one check under changed rules
proc mrl::test::violations {tag {changes {}}} {
    set rules [dict merge [mrl::test::rules] $changes]
    return [lsearch -all -inline -glob [mrl::check_template $rules] "* $tag: *"]
}

proc mrl::test::next {} {
    return template-[incr mrl::test::number]
}

# -- Reading the rules -----------------------------------------------------

tcltest::test [mrl::test::next] {a missing rules file fails} -body {
    mrl::read_rules [file join $mrl::test::cases no-such-rules.json]
} -returnCodes error -match glob -result {no rules file *no-such-rules.json}

tcltest::test [mrl::test::next] {a garbled rules file fails} -body {
    mrl::read_rules [file join $mrl::test::cases rules-garbled.json]
} -returnCodes error -match glob -result {*rules-garbled.json is not valid JSON}

tcltest::test [mrl::test::next] {the kit's rules file holds every rule key with the values of the cases} -body {
    set kit [mrl::read_rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc \
        rule_decks sg13g2_tech_default.json]]
    set ours [mrl::test::rules]
    set differ {}
    foreach key [mrl::check::rule_keys] {
        if {[dict get $kit $key] != [dict get $ours $key]} {
            lappend differ $key
        }
    }
    list [llength [mrl::check::rule_keys]] [dict size $ours] $differ
} -result {31 31 {}}

tcltest::test [mrl::test::next] {a rules file without one rule key fails} -body {
    mrl::read_rules [file join $mrl::test::cases rules-no-M1_b.json]
} -returnCodes error -match glob -result {*rules-no-M1_b.json has no rule M1_b (M1.b)}

# -- Each check at its limit and past it -----------------------------------

# Tag, number, limit value, past value
set mrl::test::limits {
    m1-pitch        m1_pitch    0.405 0.400
    track-vss       m1_offset   0.10  0.095
    track-vdd       m1_offset   0.32  0.325
    vddc-via        vddc_y      2.815 2.82
    drain-vss       dc_lo       0.45  0.445
    drain-vdd       dc_hi       2.91  2.915
    m2-pitch        m2_pitch    0.455 0.45
    band-width      vddc_w      0.20  0.195
    band-via        vddc_w      0.20  0.195
    band-narrow     vddc_w      0.39  0.395
    band-m2         vddc_w      0.22  0.225
    n-nwell         n_hi        1.37  1.375
    n-psd           n_hi        1.38  1.385
    p-nwell         p_lo        1.99  1.985
    p-psd           p_lo        1.98  1.975
    p-top-nwell     nwell_over  0.01  0.005
    p-top-psd       p_hi        3.06  3.065
    nwell-pair      nwell_over  0.31  0.305
    n-gates-vss     n_lo        0.27  0.265
    p-gates-vdd     p_hi        3.09  3.095
    n-drain-window  n_lo        0.38  0.385
    p-drain-window  p_hi        2.98  2.975
    gate-n-cont     n_hi        1.25  1.255
    gate-n-poly     n_hi        1.25  1.255
    gate-p-cont     p_lo        2.11  2.105
    gate-p-poly     p_lo        2.11  2.105
    gate-n-m1       n_hi        1.23  1.235
    gate-p-m1       p_lo        2.13  2.125
    p2-nwell        p2_lo       1.99  1.985
    p2-top-nwell    p2_hi       4.73  4.735
    p2-psd          p2_lo       1.98  1.975
    p2-top-psd      p2_hi       4.74  4.745
    source-vdd      sc2_lo      3.81  3.805
    kit-gate_l      gate_l      0.13  0.125
    kit-cont        cont        0.16  0.155
    kit-cont        cont        0.16  0.165
    kit-cont_space  cont_space  0.18  0.175
    kit-act_cont    act_cont    0.07  0.065
    kit-cont_gate   cont_gate   0.11  0.105
    kit-poly_cont   poly_cont   0.07  0.065
    kit-poly_end    poly_end    0.18  0.175
    kit-m1_w        m1_w        0.16  0.155
    kit-m1_space    m1_space    0.18  0.175
    kit-m1_end      m1_end      0.05  0.045
    kit-via1        via1        0.19  0.185
    kit-via1        via1        0.19  0.195
    kit-via1_m1     via1_m1     0.01  0.005
    kit-via1_m1_end via1_m1_end 0.05  0.045
    kit-m2_w        m2_w        0.20  0.195
    kit-m2_space    m2_space    0.21  0.205
    kit-via1_m2     via1_m2     0.005 0.0
    kit-act_space   act_space   0.21  0.205
    kit-gate_space  gate_space  0.18  0.175
    kit-psd_ntap    psd_ntap    0.03  0.025
    kit-psd_ptap    psd_ptap    0.03  0.025
}
foreach {tag name limit past} $mrl::test::limits {
    tcltest::test [mrl::test::next] "$tag holds at $name = $limit" -setup mrl::test::restore -body "
        set mrl::t::$name $limit
        mrl::test::violations $tag
    " -cleanup mrl::test::restore -result {}
    tcltest::test [mrl::test::next] "$tag fails at $name = $past" -setup mrl::test::restore -body "
        set mrl::t::$name $past
        join \[mrl::test::violations $tag\] \\n
    " -cleanup mrl::test::restore -match glob -result "* $tag: *"
}
unset tag name limit past

# Cases for every check
tcltest::test [mrl::test::next] {every check has a case at its limit} -body {
    set cased {}
    foreach {tag - - -} $mrl::test::limits {
        lappend cased $tag
    }
    set missing {}
    foreach row $mrl::check::table {
        if {[lindex $row 0] ni $cased} {
            lappend missing [lindex $row 0]
        }
    }
    list [llength $mrl::check::table] $missing
} -result {53 {}}

# -- Rules that depend on a width ------------------------------------------

tcltest::test [mrl::test::next] {track-vss holds at M1.e = 0.33 (the 0.44 um rail is wider than M1.e's 0.30)} \
    -setup mrl::test::restore -body {
    mrl::test::violations track-vss {M1_e 0.33}
} -cleanup mrl::test::restore -result {}

tcltest::test [mrl::test::next] {track-vss fails at M1.e = 0.335} -setup mrl::test::restore -body {
    join [mrl::test::violations track-vss {M1_e 0.335}] \n
} -cleanup mrl::test::restore -result {M1.b/M1.e track-vss: 0.330 um, needs >= 0.335 um (VSS rail to a wire on the lowest usable Metal1 track)}

tcltest::test [mrl::test::next] {track-vss takes M1.b, not M1.e, for a rail 0.30 um wide} -setup mrl::test::restore -body {
    set mrl::t::rail_w 0.30
    list [mrl::test::violations track-vss {M1_e 0.40 M1_b 0.40}] \
        [llength [mrl::test::violations track-vss {M1_e 0.40 M1_b 0.405}]]
} -cleanup mrl::test::restore -result {{} 1}

tcltest::test [mrl::test::next] {band-m2 takes Mn.e for a band wider than 0.39 um: holds at 0.24} \
    -setup mrl::test::restore -body {
    set mrl::t::vddc_w 0.40
    set mrl::t::m1_pitch 0.54
    mrl::test::violations band-m2
} -cleanup mrl::test::restore -result {}

tcltest::test [mrl::test::next] {band-m2 takes Mn.e for a band wider than 0.39 um: fails at 0.235} \
    -setup mrl::test::restore -body {
    set mrl::t::vddc_w 0.40
    set mrl::t::m1_pitch 0.535
    join [mrl::test::violations band-m2] \n
} -cleanup mrl::test::restore -match glob -result {Mn.b band-m2: 0.235 um, needs >= 0.240 um *}

# -- Via1 under VDDC -------------------------------------------------------

tcltest::test [mrl::test::next] {R-8: a Via1 under VDDC at y = 2.94 leaves its Metal1 pad 0.055 um from the VDD rail} \
    -setup mrl::test::restore -body {
    set mrl::t::vddc_y 2.94
    join [mrl::test::violations vddc-via] \n
} -cleanup mrl::test::restore -match glob -result {M1.b vddc-via: 0.055 um, needs >= 0.180 um *}

tcltest::test [mrl::test::next] {R-8: at y = 2.73 the pad clears the VDD rail by 0.265 um} -setup mrl::test::restore -body {
    foreach result [mrl::check::results [mrl::test::rules]] {
        if {[lindex $result 0] eq "vddc-via"} {
            return [list [lindex $result 2] [format %.3f [lindex $result 3]]]
        }
    }
} -cleanup mrl::test::restore -result {1 0.265}

# -- Command line ----------------------------------------------------------

tcltest::test [mrl::test::next] {check.tcl exits 2 on a missing rules file} -body {
    catch {exec [info nameofexecutable] [file join $::mrl_root template check.tcl] \
        [file join $mrl::test::cases no-such-rules.json]} message options
    list [lindex [dict get $options -errorcode] 2] $message
} -match glob -result {2 {check.tcl: no rules file *}}

tcltest::test [mrl::test::next] {check.tcl exits 1 on a violation} -body {
    catch {exec [info nameofexecutable] [file join $::mrl_root template check.tcl] \
        [file join $mrl::test::cases rules-raised-M1_b.json]} message options
    list [lindex [dict get $options -errorcode] 2] [regexp {\n53 checks, \d+ failed\n} $message]
} -result {1 1}

tcltest::test [mrl::test::next] {the template as committed passes every check against the kit's own rules} -body {
    catch {exec [info nameofexecutable] [file join $::mrl_root template check.tcl]} message options
    list [dict get $options -code] [regexp {\n53 checks, 0 failed$} $message]
} -result {0 1}

# ------------------------------------------------------------------------
# study.test    study runner and latch study preparation
# ------------------------------------------------------------------------

package require tcltest 2.5

namespace eval study_test {
    variable root $::mrl_root
    proc run {args} {
        variable root
        set status [catch {exec tclsh [file join $root study run.tcl] {*}$args 2>@1} output]
        list $status $output
    }
}

# -- Study runner ----------------------------------------------------------

tcltest::test study-1 {an RC step's delay at both corners is R*C*ln 2 within 1%} -body {
    lassign [study_test::run [file join $study_test::root tests cases study ok]] status output
    set found {}
    foreach corner {tt ss} {
        regexp -line "^$corner rc t50 = (\\S+)$" $output - value
        lappend found [expr {abs($value / (1e3 * 1e-12 * log(2)) - 1) < 0.01}]
    }
    list $status $found
} -result {0 {1 1}}

tcltest::test study-2 {the start-up file of each run sets one thread} -body {
    study_test::run [file join $study_test::root tests cases study ok]
    set in [open [file join $study_test::root build study ok tt .spiceinit] r]
    set text [read $in]
    close $in
    regexp -line {^set num_threads=1$} $text
} -result 1

tcltest::test study-3 {a measure that fails fails the run} -body {
    lassign [study_test::run [file join $study_test::root tests cases study bad_meas]] status output
    list $status [string match "*measure*t50*" $output]
} -result {1 1}

tcltest::test study-4 {an ngspice error fails the run} -body {
    lindex [study_test::run [file join $study_test::root tests cases study bad_deck]] 0
} -result 1

tcltest::test study-5 {a cell with no extracted netlist fails the run} -body {
    lassign [study_test::run [file join $study_test::root tests cases study ok] no_such_cell] status output
    list $status [string match "*no extracted netlist of no_such_cell*" $output]
} -result {1 1}

tcltest::test study-6 {a study with no deck fails} -body {
    lindex [study_test::run [file join $study_test::root tests cases study]] 0
} -result 1

tcltest::test study-7 {prepare.tcl writes what the deck includes: 2 kOhm x 1 pF gives R*C*ln 2 within 1%} -body {
    lassign [study_test::run [file join $study_test::root tests cases study prepared]] status output
    set found {}
    foreach corner {tt ss} {
        regexp -line "^$corner rc t50 = (\\S+)$" $output - value
        lappend found [expr {abs($value / (2e3 * 1e-12 * log(2)) - 1) < 0.01}]
    }
    list $status $found
} -result {0 {1 1}}

tcltest::test study-8 {a prepare.tcl that fails fails the run, before any deck} -body {
    lassign [study_test::run [file join $study_test::root tests cases study bad_prepare]] status output
    list $status [string match "*prepare.tcl: no variant can be written*" $output] [string match "*t50*" $output]
} -result {1 1 0}

# -- Latch study preparation -----------------------------------------------

namespace eval study_test {
    # Latch prepare in a fresh folder
    proc latch_prepare {args} {
        variable root
        set folder [file join [tcltest::temporaryDirectory] latch_prepare]
        file delete -force $folder
        file mkdir $folder
        foreach name $args {
            file copy [file join $root tests cases latch $name.spice] $folder
        }
        set here [pwd]
        cd $folder
        set status [catch {exec tclsh [file join $root study latch prepare.tcl] tt 2>@1} output]
        cd $here
        set text ""
        if {[file exists [file join $folder dut.inc]]} {
            set in [open [file join $folder dut.inc] r]
            set text [read $in]
            close $in
        }
        list $status $output $text
    }
}

tcltest::test study-9 {the latch study wraps its one cell as dut} -body {
    lassign [study_test::latch_prepare mrl_latx_1] status output text
    list $status [regexp -line {^\.include mrl_latx_1\.spice$} $text] \
        [regexp -line {^Xcell D GATE Q VDD VSS VDDC mrl_latx_1$} $text]
} -result {0 1 1}

tcltest::test study-10 {the latch study fails with two cells or none} -body {
    list [lindex [study_test::latch_prepare mrl_latx_1 mrl_laty_1] 0] [lindex [study_test::latch_prepare] 0]
} -result {1 1}

tcltest::test study-11 {the latch study fails on a cell with other pins} -body {
    lassign [study_test::latch_prepare mrl_laty_1] status output
    list $status [string match "*no subcircuit mrl_laty_1 with the pins*" $output]
} -result {1 1}

tcltest::test study-12 {the latch study ties a retention latch's SLEEP_B to VDDC} -body {
    lassign [study_test::latch_prepare mrl_latr_1] status output text
    list $status [regexp -line {^Xcell D GATE VDDC Q VDD VSS VDDC mrl_latr_1$} $text]
} -result {0 1}

# -- Corners of a study ----------------------------------------------------

namespace eval study_test {
    proc read_file {args} {
        variable root
        set in [open [file join $root {*}$args] r]
        set text [read $in]
        close $in
        return $text
    }
}

tcltest::test study-13 {a study's corners file sets the corners, their supplies and the decks that run there} -body {
    lassign [study_test::run [file join $study_test::root tests cases study corners]] status output
    list $status [regexp -all -line {^(low|high) rc vtop = (1|1\.4)\S*$} $output] \
        [regexp -line {^low hv id_ua = } $output] [regexp -line {^high hv } $output]
} -result {0 2 1 0}

tcltest::test study-14 {each corner's corner.inc loads the LV and HV models of its section} -body {
    study_test::run [file join $study_test::root tests cases study corners]
    set text [study_test::read_file build study corners high corner.inc]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $text] [regexp -line {^\.lib cornerMOShv\.lib mos_ss$} $text] \
        [regexp -line {^\.param vdd=1\.40$} $text]
} -result {1 1 1}

tcltest::test study-15 {figures.txt names the command, the commit and each corner, and report.tcl reads it} -body {
    study_test::run [file join $study_test::root tests cases study corners]
    set text [study_test::read_file build study corners figures.txt]
    list [regexp -line {^# tclsh study/run.tcl \S+/tests/cases/study/corners$} $text] \
        [regexp -line {^# commit [0-9a-f]{12}( with local changes)?$} $text] \
        [regexp -line {^# corner high mos_ss 125 1\.40$} $text] [regexp -all -line {^(low|high) } $text] \
        [string trim [study_test::read_file build study corners report.txt]]
} -result {1 1 1 3 {figures 3}}

tcltest::test study-16 {a garbled corners file fails, naming its line} -body {
    lassign [study_test::run [file join $study_test::root tests cases study bad_corners]] status output
    list $status [string match "*corners:5: not NAME SECTION TEMP VDD DECKS*" $output]
} -result {1 1}

tcltest::test study-17 {a corner whose decks match none of the study's fails} -body {
    lassign [study_test::run [file join $study_test::root tests cases study unmatched]] status output
    list $status [string match "*corner high: no deck matches other.sp*" $output]
} -result {1 1}

tcltest::test study-18 {a report.tcl that fails fails the run, after the figures} -body {
    lassign [study_test::run [file join $study_test::root tests cases study bad_report]] status output
    list $status [string match "*tt rc t50 = *report.tcl: no table can be written*" $output]
} -result {1 1}

# -- Stage study -----------------------------------------------------------

source [file join $study_test::root study run.tcl]

namespace eval study_test {
    variable tags {lat_library lat_paper lat_mpc lat_hv_m1 lat_restorer
                   ret_library ret_paper ret_mpc ret_hv_m1 ret_restorer}

    # Behavioural stand-ins for the stage variants. NQ follows D inverted, scaled by reach, through
    # 1 kOhm and 200 fF, and X sits at 0.8 VDD and rises by half of NQ.
    proc stubs {reaches} {
        variable tags
        set text ""
        foreach tag $tags {
            set pins [expr {[string match ret_* $tag] ? "D GATE SLEEP_B Q VDD VSS VDDC" : "D GATE Q VDD VSS VDDC"}]
            set reach [expr {[dict exists $reaches $tag] ? [dict get $reaches $tag] : 1}]
            append text ".subckt $tag $pins\n" \
                "Bnqi nqi VSS v = $reach * (v(VDD) - v(D))\n" \
                "Rnq  nqi nq  1k\n" \
                "Cnq  nq  VSS 200f\n" \
                "Bx   x   VSS v = 0.8 * v(VDD) + 0.5 * v(nq)\n" \
                "Bq   Q   VSS v = v(VDD) - v(nq)\n" \
                "Rn1  n1  VSS 1k\n" \
                "Rn2  n2  VSS 1k\n" \
                ".ends $tag\n"
        }
        return $text
    }

    # window.sp at tt on the stand-ins, as a dict of figures
    proc stage_window {reaches} {
        variable root
        set folder [file join [tcltest::temporaryDirectory] stage_window]
        file delete -force $folder
        file mkdir $folder
        study::spiceinit $folder
        study::corner_inc $folder mos_tt 25 1.2
        set out [open [file join $folder stage_variants.spice] w]
        puts $out [stubs $reaches]
        close $out
        set deck [file join $root study stage window.sp]
        file copy $deck $folder
        set figures {}
        foreach figure [study::run_deck $folder $deck] {
            dict set figures {*}$figure
        }
        return $figures
    }

    # A figures.txt of the stage study from {variant point suffix value ...} over defaults
    proc stage_figures {folder changes} {
        variable tags
        set points {
            tt_1v20_25  {mos_tt 25 1.20}   ss_1v08_125 {mos_ss 125 1.08}
            tt_1v32_125 {mos_tt 125 1.32}  ff_1v32_m40 {mos_ff -40 1.32}
        }
        set defaults {x_start_mv 700 x_peak_mv 1400 x_rise_mv 600 tnq_ps 200 tq_ps 300 nq_end_pct 100
                      static_na_1 0.2 static_na_0 1.4}
        set out [open [file join $folder figures.txt] w]
        puts $out "# tclsh study/run.tcl stage mrl_latvbst_1 mrl_rlatvbst_1\n# commit 0123456789ab"
        dict for {point entry} $points {
            puts $out "# corner $point $entry"
            foreach variant {alpha beta gamma} {
                set values $defaults
                if {$point eq "tt_1v20_25"} {
                    dict set values qcrit_fc 11.4
                }
                foreach {name where suffix value} $changes {
                    if {$name eq $variant && $where eq $point} {
                        dict set values $suffix $value
                    }
                }
                dict for {suffix value} $values {
                    if {$value ne "gone"} {
                        puts $out "$point window ${variant}_$suffix = $value"
                    }
                }
            }
        }
        close $out
    }

    # report.tcl on a figures.txt, as status, output and window.md
    proc stage_report {changes} {
        variable root
        set folder [file join [tcltest::temporaryDirectory] stage_report]
        file delete -force $folder
        file mkdir $folder
        stage_figures $folder $changes
        set here [pwd]
        cd $folder
        set status [catch {exec tclsh [file join $root study stage report.tcl] 2>@1} output]
        cd $here
        set text ""
        if {[file exists [file join $folder window.md]]} {
            set text [read_file [file join $folder window.md]]
        }
        list $status $output $text
    }

    # Verdicts of a variant in the window table
    proc verdicts {text variant} {
        regexp -line "^\\| $variant \\|.*\\| (\\w+) \\| (\\w+) \\| (\\w+) \\|$" $text - rating boost write
        list $rating $boost $write
    }
}

tcltest::test study-19 {window.sp reads X, NQ and Q of a stand-in that writes within 2% of its RC} -body {
    set figures [study_test::stage_window {}]
    set tau 200e-12
    list [dict get $figures lat_library_x_start_mv] [dict get $figures lat_library_x_peak_mv] \
        [dict get $figures lat_library_x_rise_mv] [dict get $figures lat_library_nq_end_pct] \
        [expr {abs([dict get $figures lat_library_tnq_ps] / (1e12 * $tau * log(2)) - 1) < 0.02}] \
        [expr {abs([dict get $figures lat_library_tq_ps] / [dict get $figures lat_library_tnq_ps] - 1) < 0.01}] \
        [llength [dict keys $figures ret_restorer_*]]
} -match regexp -result {^9[56]\d\.?\d* 15[56]\d\.?\d* 5[34]\d\.?\d* (99\.9\d*|100(\.0\d*)?) 1 1 6$}

tcltest::test study-20 {window.sp gives none for a crossing that never comes, and the run stays clean} -body {
    set figures [study_test::stage_window {lat_paper 0.3 lat_mpc 0.05}]
    list [dict get $figures lat_paper_tnq_ps] [dict get $figures lat_paper_tq_ps] \
        [expr {round([dict get $figures lat_paper_x_rise_mv])}] [expr {round([dict get $figures lat_paper_nq_end_pct])}] \
        [dict get $figures lat_mpc_x_rise_mv] [dict get $figures lat_mpc_tnq_ps]
} -result {none none 120 30 none none}

tcltest::test study-21 {the window table judges the rating at 1.32 V at tt and ss, the bootstrap at tt and ss, and the write at every point} -body {
    lassign [study_test::stage_report {
        alpha tt_1v20_25  x_rise_mv   400
        alpha ff_1v32_m40 x_peak_mv   1700
        beta  tt_1v32_125 x_peak_mv   1650
        beta  ff_1v32_m40 nq_end_pct  90
        gamma ss_1v08_125 x_rise_mv   none
        gamma tt_1v20_25  static_na_1 2000
    }] status output text
    list $status [study_test::verdicts $text alpha] [study_test::verdicts $text beta] [study_test::verdicts $text gamma]
} -result {0 {yes no yes} {no yes no} {yes no yes}}

tcltest::test study-22 {the window table names the run and its generator, gives none where a crossing never came, and currents to three digits} -body {
    lassign [study_test::stage_report {gamma ss_1v08_125 tnq_ps none gamma tt_1v20_25 static_na_1 19767.2}] status output text
    list $status [regexp -line {^<!-- Written by study/stage/report\.tcl from figures\.txt\. -->$} $text] \
        [regexp -line {^The run was `tclsh study/run\.tcl stage mrl_latvbst_1 mrl_rlatvbst_1` at commit 0123456789ab\.$} $text] \
        [regexp -line {^\| gamma \| 200 \| none \| 200 \| 200 \|$} $text] \
        [regexp -line {^\| alpha \| 11\.40 \|$} $text] \
        [regexp -line {^\| gamma \| 19767 \| 0\.200 \| 0\.200 \| 0\.200 \|$} $text]
} -result {0 1 1 1 1 1}

tcltest::test study-23 {a figure missing from the run fails the window table, naming it} -body {
    lassign [study_test::stage_report {beta tt_1v32_125 x_peak_mv gone}] status output
    list $status [string match "*no x_peak_mv of beta at tt_1v32_125*" $output]
} -result {1 1}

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

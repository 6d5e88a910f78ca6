# ------------------------------------------------------------------------
# sleep_drivers.test    sleep net driver check tests
# ------------------------------------------------------------------------

package require tcltest 2.5

namespace eval sleep_test {
    variable root $::mrl_root
    variable dir [tcltest::makeDirectory sleep_test]

    proc openroad {script args} {
        exec env {*}$args openroad -no_init -no_splash -exit $script 2>@1
    }

    # Case database
    proc make_db {case} {
        variable root
        variable dir
        set odb [file join $dir $case.odb]
        file delete $odb
        openroad [file join $root tests cases sleep make_db.tcl] MRL_CASE=$case MRL_OUT=$odb
        return $odb
    }

    # Check of one database
    proc check {odb} {
        variable root
        set status [catch {openroad [file join $root block sleep_drivers.tcl] MRL_ODB=$odb} output]
        list $status $output
    }
}

tcltest::test sleep-1 {pins that drive the headers' gates and SLEEP_B directly pass} -body {
    lassign [sleep_test::check [sleep_test::make_db clean]] status output
    list $status [string match "*2 nets checked, 0 problems*" $output]
} -result {0 1}

tcltest::test sleep-2 {a VDD-powered cell inserted on SLEEP fails, naming it} -body {
    lassign [sleep_test::check [sleep_test::make_db buffer_sleep]] status output
    list $status [string match "*driven by buf_sleep (mrl_latref_1/Q), which is not powered from VDDC*" $output]
} -result {1 1}

tcltest::test sleep-3 {a VDD-powered cell inserted on SLEEP_B fails, naming it} -body {
    lassign [sleep_test::check [sleep_test::make_db buffer_sleep_b]] status output
    list $status [string match "*driven by buf_sleep_b (mrl_latref_1/Q)*" $output]
} -result {1 1}

tcltest::test sleep-4 {a header gate that nothing drives fails} -body {
    lassign [sleep_test::check [sleep_test::make_db no_driver]] status output
    list $status [string match "*net dangling (mrl_hdrsw_1/SLEEP) has no driver*" $output]
} -result {1 1}

tcltest::test sleep-5 {a missing database fails} -body {
    lassign [sleep_test::check [file join $sleep_test::dir missing.odb]] status output
    list $status [string match "*no database*missing.odb*" $output]
} -result {1 1}

tcltest::test sleep-6 {a file that is no database fails} -body {
    set odb [file join $sleep_test::dir garbled.odb]
    set f [open $odb w]
    puts $f "no database here"
    close $f
    lassign [sleep_test::check $odb] status output
    list $status [string match "*sleep_drivers: FAIL*" $output]
} -result {1 1}

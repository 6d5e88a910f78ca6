# ------------------------------------------------------------------------
# flow.test    make targets and the CI job
# ------------------------------------------------------------------------
package require tcltest 2.5

namespace eval flow_test {
    variable root $::mrl_root
    # Commands of a target; -B lists every step, built or not
    proc plan {target} {
        variable root
        exec make -C $root -n -B $target 2>@1
    }
}

tcltest::test flow-1 {make test runs the unit tests, the cells, the extraction, the Liberty and signoff run} -body {
    set plan [flow_test::plan test]
    list [string match "*tests/all.tcl*" $plan] [string match "*magic/run.tcl*" $plan] \
        [string match "*signoff extract*" $plan] [string match "*char/liberty.tcl*" $plan] \
        [string match "*signoff run*" $plan]
} -result {1 1 1 1 1}

tcltest::test flow-2 {make test never copies build views over lef/} -body {
    set plan [flow_test::plan test]
    list [string match "*cp build/lef*" $plan] [string match "*lef/*" [flow_test::plan views]]
} -result {0 1}

tcltest::test flow-3 {.ci/run calls the README's test command} -body {
    set readme [tcltest::viewFile [file join $flow_test::root README.md]]
    set run [tcltest::viewFile [file join $flow_test::root .ci run]]
    list [string match "*make test*" $readme] [regexp {step test make test} $run]
} -result {1 1}

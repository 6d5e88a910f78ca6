# ------------------------------------------------------------------------
# platform.test    tap and VDDC blockage step tests
# ------------------------------------------------------------------------

package require tcltest 2.5

namespace eval platform_test {
    variable root $::mrl_root

    # Case script run from the root
    proc run {script case} {
        variable root
        set here [pwd]
        cd $root
        set status [catch {exec env MRL_CASE=$case openroad -no_init -no_splash -exit \
                               [file join tests cases platform $script] 2>@1} output]
        cd $here
        list $status $output
    }
}

tcltest::test platform-1 {one tap in a 36.00 um row, its tie 18.00 um from each end, passes} -body {
    lassign [platform_test::run tap_case.tcl one_row] status output
    list $status [string match "*inserted 1 mrl_tap_1*" $output] [string match "*at x = 17.28*" $output]
} -result {0 1 1}

tcltest::test platform-2 {a tap moved one site, its tie 18.48 um from the row's end, fails} -body {
    lassign [platform_test::run tap_case.tcl one_row_moved] status output
    list $status [string match "*18.48 um between ties or to the row's end, over 18.0 um*" $output]
} -result {1 1}

tcltest::test platform-1a {an end cap on the first and the last site of a row} -body {
    lassign [platform_test::run tap_case.tcl one_row] status output
    list $status [string match "*inserted 2 mrl_fill_1 as end caps*" $output] \
        [string match "*ENDCAP_r0_left at x = 0.0*" $output] [string match "*ENDCAP_r0_right at x = 35.52*" $output]
} -result {0 1 1 1}

tcltest::test platform-3 {three taps 36.00 um apart pass} -body {
    lassign [platform_test::run tap_case.tcl three_taps] status output
    list $status [string match "*inserted 3 mrl_tap_1*" $output]
} -result {0 1}

tcltest::test platform-4 {a middle tap moved one site, 36.48 um from its neighbour, fails} -body {
    lassign [platform_test::run tap_case.tcl middle_moved] status output
    list $status [string match "*36.48 um between ties or to the row's end, over 36.0 um*" $output]
} -result {1 1}

tcltest::test platform-5 {the blockage covers the bands of cells in all four orientations and of a header} -body {
    lassign [platform_test::run blockage_case.tcl flips] status output
    list $status [string match "*blockage over the VDDC band of 2 rows*" $output] \
        [string match "*6 VDDC bands of placed cells lie within them*" $output]
} -result {0 1 1}

tcltest::test platform-6 {a band outside every blockage fails, naming the cell} -body {
    lassign [platform_test::run blockage_case.tcl wrong_flip] status output
    list $status [string match "*the VDDC band of b2 at y = * lies outside every blockage*" $output]
} -result {1 1}

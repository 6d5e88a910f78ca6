# ------------------------------------------------------------------------
# liberty.test    Liberty writer tests
# ------------------------------------------------------------------------

package require tcltest 2.5

namespace eval liberty_test {
    variable root $::mrl_root
    variable dir [tcltest::makeDirectory liberty_test]

    # Liberty of test cells, each on a renamed copy of one LEF
    proc write {cells {lef mrl_latref_1}} {
        variable root
        variable dir
        set lefs [file join $dir lef]
        file delete -force $lefs [file join $dir lib]
        file mkdir $lefs
        foreach cell $cells {
            set text [tcltest::viewFile [file join $root lef $lef.lef]]
            set f [open [file join $lefs $cell.lef] w]
            puts $f [string map [list $lef $cell] $text]
            close $f
        }
        set status [catch {exec tclsh [file join $root char liberty.tcl] -out [file join $dir lib] \
                               -lef $lefs -cells [file join $root tests cases liberty] {*}$cells 2>@1} output]
        list $status $output
    }

    proc lib {corner} {
        variable dir
        tcltest::viewFile [file join $dir lib $corner mrl.lib]
    }
}

tcltest::test liberty-1 {area is the LEF SIZE: 4.80 x 3.36 = 16.128 um2, at tt and ss} -body {
    lassign [liberty_test::write mrl_good_1] status
    list $status [regexp -line {^\s+area : 16\.1280 ;$} [liberty_test::lib tt]] \
        [regexp -line {^\s+area : 16\.1280 ;$} [liberty_test::lib ss]]
} -result {0 1 1}

tcltest::test liberty-2 {each corner's voltage and temperature, and the latch group} -body {
    liberty_test::write mrl_good_1
    set tt [liberty_test::lib tt]
    set ss [liberty_test::lib ss]
    list [regexp {voltage_map \(VDD, 1.2\)} $tt] [regexp {nom_temperature : 25 ;} $tt] \
        [regexp {voltage_map \(VDDC, 1.08\)} $ss] [regexp {nom_temperature : 125 ;} $ss] \
        [regexp {latch \("IQ", "IQN"\) \{\s+enable : "GATE" ;\s+data_in : "D" ;} $tt]
} -result {1 1 1 1 1}

tcltest::test liberty-3 {a pin with no direction fails, naming the cell} -body {
    lassign [liberty_test::write mrl_nodir_1] status output
    list $status [string match "*mrl_nodir_1: pin GATE has no direction*" $output]
} -result {1 1}

tcltest::test liberty-4 {a function that names no pin fails, naming the cell} -body {
    lassign [liberty_test::write mrl_badfn_1] status output
    list $status [string match "*mrl_badfn_1: pin Q's function names 'CLK', which is no pin*" $output]
} -result {1 1}

tcltest::test liberty-5 {a latch enable that names no pin fails, naming the cell} -body {
    lassign [liberty_test::write mrl_badenable_1] status output
    list $status [string match "*mrl_badenable_1: the latch's enable names 'SLEEP_B'*" $output]
} -result {1 1}

tcltest::test liberty-6 {a garbled description fails, naming the cell} -body {
    lassign [liberty_test::write mrl_garbled_1] status output
    list $status [string match "*mrl_garbled_1: the description is no Tcl dict*" $output]
} -result {1 1}

tcltest::test liberty-7 {an unknown key fails, naming the cell} -body {
    lassign [liberty_test::write mrl_badkey_1] status output
    list $status [string match "*mrl_badkey_1: unknown key 'timing'*" $output]
} -result {1 1}

tcltest::test liberty-8 {a missing description and a missing LEF each fail, naming the cell} -body {
    lassign [liberty_test::write mrl_none_1] status1 output1
    set status [catch {exec tclsh [file join $liberty_test::root char liberty.tcl] \
                           -out [file join $liberty_test::dir lib] -lef [file join $liberty_test::dir nolef] \
                           -cells [file join $liberty_test::root tests cases liberty] mrl_good_1 2>@1} output2]
    list $status1 [string match "*mrl_none_1: no description*" $output1] \
        $status [string match "*mrl_good_1: no LEF*" $output2]
} -result {1 1 1 1}

tcltest::test liberty-9 {a failing cell writes no Liberty} -body {
    liberty_test::write {mrl_good_1 mrl_nodir_1}
    file exists [file join $liberty_test::dir lib tt mrl.lib]
} -result 0

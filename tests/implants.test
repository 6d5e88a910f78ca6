# ------------------------------------------------------------------------
# implants.test    tests of the pSD replacement
# ------------------------------------------------------------------------

package require tcltest 2.5

# mrl::python, the Python that the flow runs implants.py on
source [file join $::mrl_root magic mrl.tcl]

namespace eval implants_test {
    variable root $::mrl_root
    variable dir [tcltest::makeDirectory implants_test]
    variable case [file join $dir case.gds]
    variable python [mrl::python]
    exec $python [file join $root tests cases implants make_case.py] $case

    # Run implants.py, giving {0 psd-boxes} or {1 message}
    proc run {add cut {source ""} {cell tcase}} {
        variable root
        variable dir
        variable case
        variable python
        if {$source eq ""} {set source $case}
        set out [file join $dir out.gds]
        file delete -force $out
        if {[catch {exec $python [file join $root magic implants.py] $source $out $cell $add $cut 2>@1} message]} {
            return [list 1 [string trim $message]]
        }
        if {![file exists $out]} {
            return [list 1 "no output"]
        }
        return [list 0 [exec $python [file join $root tests cases implants psd_of.py] $out $cell]]
    }

    proc fails {result pattern} {
        expr {[lindex $result 0] == 1 && [string match $pattern [lindex $result 1]]}
    }
}

tcltest::test implants-1 {pSD covering the P+ Activ exactly is written as given} -body {
    implants_test::run 0.1,0.1,0.4,0.4 ""
} -result {0 100,100,100,400,400,400,400,100}

tcltest::test implants-2 {pSD 1 nm short of the P+ Activ fails} -body {
    implants_test::fails [implants_test::run 0.101,0.1,0.4,0.4 ""] "*would lose its pSD*"
} -result 1

tcltest::test implants-3 {a band over both diffusions with a hole exactly over the N+ Activ passes} -body {
    lindex [implants_test::run 0,0,1.5,0.5 1.0,0.1,1.3,0.4] 0
} -result 0

tcltest::test implants-4 {a hole 1 nm short of the N+ Activ fails} -body {
    implants_test::fails [implants_test::run 0,0,1.5,0.5 1.001,0.1,1.3,0.4] "*would gain pSD*"
} -result 1

tcltest::test implants-5 {no pSD at all fails} -body {
    implants_test::fails [implants_test::run "" ""] "*empty*"
} -result 1

tcltest::test implants-6 {three numbers are no rectangle} -body {
    implants_test::fails [implants_test::run 0.1,0.1,0.4 ""] "*no whole number of rectangles*"
} -result 1

tcltest::test implants-7 {a word that is no number fails} -body {
    implants_test::fails [implants_test::run 0.1,0.1,x,0.4 ""] "*no number*"
} -result 1

tcltest::test implants-8 {an empty rectangle fails} -body {
    implants_test::fails [implants_test::run 0.4,0.1,0.1,0.4 ""] "*is empty*"
} -result 1

tcltest::test implants-9 {a missing source file fails} -body {
    lindex [implants_test::run 0.1,0.1,0.4,0.4 "" [file join $implants_test::dir none.gds]] 0
} -result 1

tcltest::test implants-10 {a cell the file does not hold fails} -body {
    implants_test::fails [implants_test::run 0.1,0.1,0.4,0.4 "" "" other] "*has no cell other*"
} -result 1

tcltest::test implants-11 {a call with a missing argument fails} -body {
    catch {exec $implants_test::python [file join $implants_test::root magic implants.py] \
               $implants_test::case x.gds tcase 0,0,1,1} message
} -result 1

# ------------------------------------------------------------------------
# magic.test    port label checks of the cell build
# ------------------------------------------------------------------------

package require tcltest 2.5

namespace eval magic_test {
    variable root $::mrl_root
    variable dir [tcltest::makeDirectory magic_test]

    # Build one case, giving {0 ""} or {1 message}
    proc build {name} {
        variable root
        variable dir
        set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
        set script [file join $root tests cases magic $name.tcl]
        if {[catch {exec env MRL_BUILD=$dir magic -dnull -noconsole -rcfile $rc \
                        [file join $root magic run.tcl] $name $script 2>@1} message]} {
            # Pick the script's error by its prefix, because Magic prints its own banner first.
            return [list 1 [lsearch -inline -glob [split $message \n] "magic: *"]]
        }
        return [list 0 ""]
    }
}

tcltest::test magic-1 {a cell with its ports in order builds, with GDS and LEF} -body {
    list [magic_test::build ports_ok] \
        [file exists [file join $magic_test::dir gds ports_ok.gds]] \
        [file exists [file join $magic_test::dir lef ports_ok.lef]]
} -result {{0 {}} 1 1}

tcltest::test magic-2 {labels in another order than the schematic's fail} -body {
    lassign [magic_test::build ports_order] status message
    list $status [string match "*has no port 1 named VSS*" $message]
} -result {1 1}

tcltest::test magic-3 {a port with no label fails} -body {
    lassign [magic_test::build ports_missing] status message
    list $status [string match "*has no port 4 named A*" $message]
} -result {1 1}

tcltest::test magic-4 {a pin that is no port fails} -body {
    lassign [magic_test::build pin_stranger] status message
    list $status [string match "*Z is not a port*" $message]
} -result {1 1}

# ------------------------------------------------------------------------
# retention.test    retention bench on patched copies of the project
# ------------------------------------------------------------------------

package require tcltest 2.5

namespace eval retention_test {
    variable root $::mrl_root

    # Fresh copy without build
    proc copy_project {name} {
        variable root
        set folder [file join [tcltest::temporaryDirectory] $name]
        file delete -force $folder
        file mkdir $folder
        foreach entry [glob -directory $root -tails *] {
            if {$entry ni {build}} {
                file copy [file join $root $entry] [file join $folder $entry]
            }
        }
        return $folder
    }

    # Copy with one patch applied
    proc patched {name} {
        variable root
        set folder [copy_project $name]
        exec patch -p1 -d $folder -i [file join $root tests cases retention $name.patch]
        return $folder
    }

    # Schematic run at tt
    proc sim {folder} {
        set here [pwd]
        cd $folder
        set status [catch {exec signoff sim signoff/mosretainlatch.toml retention --corner tt --schematic 2>@1} output]
        cd $here
        set figures {}
        if {[regexp -line {^retention tt: (.*)$} $output - line]} {
            foreach {- name value} [regexp -all -inline {(\w+)=([^,\s]+)} $line] {
                dict set figures $name $value
            }
        }
        list $status $figures $output
    }
}

tcltest::test retention-1 {a keeper wired to VDD loses its state: kept = 0} -body {
    set folder [retention_test::copy_project keeper_on_vdd]
    exec patch -p1 -d $folder -i [file join $retention_test::root tests cases retention keeper_on_vdd.patch]
    lassign [retention_test::sim $folder] status figures output
    list [dict get $figures kept] [expr {[dict get $figures vdd_off_max_mv] < 50}]
} -result {0 1}

tcltest::test retention-2 {VDD held at 60 mV while both values read back: kept = 0} -body {
    lassign [retention_test::sim [retention_test::patched vdd_floor_60mv]] status figures output
    set top 1.2
    list [dict get $figures kept] [expr {[dict get $figures vdd_off_max_mv] > 50}] \
        [expr {[dict get $figures k1_q] >= 0.9 * $top}] [expr {[dict get $figures k0_q] <= 0.1 * $top}]
} -result {0 1 1 1}

tcltest::test retention-3 {VDD held at 40 mV: kept = 1} -body {
    lassign [retention_test::sim [retention_test::patched vdd_floor_40mv]] status figures output
    list $status [dict get $figures kept] [expr {[dict get $figures vdd_off_max_mv] < 50}]
} -result {0 1 1}

tcltest::test retention-4 {a run that ends before the read-backs gives no kept figure and fails} -body {
    lassign [retention_test::sim [retention_test::patched readback_missing]] status figures output
    list $status [dict exists $figures kept] [regexp {found nothing} $output]
} -result {1 0 1}

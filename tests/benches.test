# ------------------------------------------------------------------------
# benches.test    bench deck arithmetic on behavioural stand-ins
# ------------------------------------------------------------------------

package require tcltest 2.5

namespace eval benches_test {
    variable root $::mrl_root
    variable dir [tcltest::makeDirectory benches_test]

    proc read_file {path} {
        set in [open $path r]
        set text [read $in]
        close $in
        return $text
    }

    # Stub text with keys replaced
    proc stub {file map} {
        variable root
        string map $map [read_file [file join $root tests cases benches $file]]
    }

    # Run a deck with the cells after its title, return {status figures log}
    proc run {bench cells} {
        variable root
        variable dir
        set folder [file join $dir $bench]
        file delete -force $folder
        file mkdir $folder
        set out [open [file join $folder .spiceinit] w]
        puts $out "set num_threads=1"
        close $out
        set lines [split [read_file [file join $root benches $bench.sp]] \n]
        set out [open [file join $folder run.sp] w]
        puts $out [lindex $lines 0]
        puts $out $cells
        puts $out [join [lrange $lines 1 end] \n]
        close $out
        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -b run.sp 2>@1} log]
        cd $here
        set figures {}
        foreach {- name value} [regexp -all -inline -line {^([a-z_]\w*)\s+=\s+(\S+)$} $log] {
            # Format with %.6g so that ngspice's 0.000000e+00 compares as 0.
            dict set figures $name [format %.6g $value]
        }
        if {[regexp -line {^.*(Error|error:).*$} $log]} {
            set status 1
        }
        list $status $figures $log
    }

    # Hold bench stand-ins
    proc latches {{opts {}} {leave ""}} {
        set text ""
        foreach cell {mrl_latref_1 mrl_latst_1 mrl_latvbst_1 mrl_rlatvbst_1} {
            if {$cell eq $leave} continue
            set extra [expr {$cell eq "mrl_rlatvbst_1" ? "SLEEP_B" : ""}]
            set map [dict merge {Q1 1.0 Q0 0.0 I1 1 I0 1} [dict get [dict merge [list $cell {}] $opts] $cell]]
            append text [stub latch_stub.spice [concat [list CELL $cell EXTRA $extra] $map]] \n
        }
        return $text
    }

    proc hold {args} {
        run hold [latches {*}$args]
    }

    proc boost {map} {
        run bootstrap [stub boost_stub.spice $map]
    }
}

# -- Hold bench ------------------------------------------------------------

tcltest::test benches-1 {hold: latches that hold at their rails give 1 for each} -body {
    lassign [benches_test::hold] status figures
    list $status [dict get $figures ref_ok] [dict get $figures st_ok] [dict get $figures vbst_ok] \
        [dict get $figures ret_ok]
} -result {0 1 1 1 1}

tcltest::test benches-2 {hold: Q of the stored 1 just under 90% of VDD fails, just over passes} -body {
    set found {}
    foreach q1 {0.899 0.901} {
        lassign [benches_test::hold [list mrl_latvbst_1 [list Q1 $q1]]] status figures
        lappend found $status [dict get $figures vbst_ok] [dict get $figures st_ok]
    }
    set found
} -result {0 0 1 0 1 1}

tcltest::test benches-3 {hold: Q of the stored 0 just over 10% of VDD fails, just under passes} -body {
    set found {}
    foreach q0 {0.101 0.099} {
        lassign [benches_test::hold [list mrl_latst_1 [list Q0 $q0]]] status figures
        lappend found $status [dict get $figures st_ok] [dict get $figures ref_ok]
    }
    set found
} -result {0 0 1 0 1 1}

tcltest::test benches-4 {hold: the reference latch's limit, 1 mV past it on either rail} -body {
    set found {}
    foreach map {{Q1 0.899} {Q0 0.101}} {
        lassign [benches_test::hold [list mrl_latref_1 $map]] status figures
        lappend found [dict get $figures ref_ok]
    }
    set found
} -result {0 0}

tcltest::test benches-5 {hold: vbst_static_na is the greater current, in either state} -body {
    set found {}
    foreach {i1 i0} {300 100 100 300} {
        lassign [benches_test::hold [list mrl_latvbst_1 [list I1 $i1 I0 $i0]]] status figures
        lappend found $status [dict get $figures vbst_static_na] \
            [dict get $figures vbst_static_na_1] [dict get $figures vbst_static_na_0]
    }
    set found
} -result {0 300 300 100 0 300 100 300}

tcltest::test benches-6a {hold: the retention latch's limit, 0.1% of VDD past it on either rail} -body {
    set found {}
    foreach map {{Q1 0.899} {Q0 0.101} {Q1 0.901 Q0 0.099}} {
        lassign [benches_test::hold [list mrl_rlatvbst_1 $map]] status figures
        lappend found [dict get $figures ret_ok]
    }
    set found
} -result {0 0 1}

tcltest::test benches-6 {hold: a cell missing from the netlist fails the run} -body {
    lassign [benches_test::hold {} mrl_latst_1] status figures
    list $status [dict exists $figures st_ok]
} -result {1 0}

# -- Bootstrap bench -------------------------------------------------------

tcltest::test benches-7 {bootstrap: X = 0.9 V + 0.5 NQ rises by 0.5 x 0.9 x 1.2 V = 540 mV after NQ's 10%} -body {
    lassign [benches_test::boost {NQF 1.0 X0 0.9 K 0.5}] status figures
    list $status [dict get $figures vbst_x_boost_mv] [dict get $figures vbst_x_peak_mv] \
        [dict get $figures vbst_x_start_mv] [dict get $figures vbst_nq_end_mv] [dict get $figures vbst_nq_end_pct]
} -result {0 540 1500 900 1200 100}

tcltest::test benches-7a {bootstrap: with NQ ending at 0.94 VDD, the rise is 0.5 x (0.94 - 0.1) x 1.2 V} -body {
    lassign [benches_test::boost {NQF 0.94 X0 0.9 K 0.5}] status figures
    # The crossing is interpolated between time points, to about 0.01 mV.
    list $status [format %.1f [dict get $figures vbst_x_boost_mv]] [dict get $figures vbst_x_peak_mv]
} -result {0 504.0 1464}

tcltest::test benches-8 {bootstrap: X that falls as NQ rises gives a rise of 0, not a negative one} -body {
    lassign [benches_test::boost {NQF 1.0 X0 0.9 K -0.5}] status figures
    list $status [dict get $figures vbst_x_boost_mv] [dict get $figures vbst_x_peak_mv]
} -result {0 0 840}

tcltest::test benches-9 {bootstrap: NQ that never rises leaves no figure and fails the run} -body {
    lassign [benches_test::boost {NQF 0.0 X0 0.9 K 0.5}] status figures
    list $status [dict exists $figures vbst_x_boost_mv] [dict exists $figures vbst_x_peak_mv]
} -result {1 0 0}

tcltest::test benches-10 {bootstrap: NQ that rises only to 40% of VDD leaves no figure} -body {
    lassign [benches_test::boost {NQF 0.4 X0 0.9 K 0.5}] status figures
    list $status [dict exists $figures vbst_x_boost_mv] [dict exists $figures vbst_x_peak_mv]
} -result {1 0 0}

tcltest::test benches-11 {bootstrap: a missing cell fails the run} -body {
    lassign [benches_test::run bootstrap ""] status figures
    list $status [dict exists $figures vbst_x_boost_mv]
} -result {1 0}

tcltest::test benches-11a {bootstrap: NQ ending at 94% and 96% of VDD, on either side of 95%} -body {
    set found {}
    foreach nqf {0.94 0.96} {
        lassign [benches_test::boost [list NQF $nqf X0 0.9 K 0.5]] status figures
        lappend found $status [dict get $figures vbst_nq_end_pct] [dict get $figures vbst_nq_end_mv]
    }
    set found
} -result {0 94 1128 0 96 1152}

# -- Retention bench -------------------------------------------------------

namespace eval benches_test {
    # Retention bench stand-ins
    proc retention {{map {}}} {
        set numbers [dict merge {LOSE 0 QON 1 IA 1 IB 2 RON 10 STUCK 0} $map]
        run retention [stub retention_stub.spice $numbers]
    }
}

tcltest::test benches-12 {retention: a latch that keeps on VDDC gives kept 1, and the two other cases} -body {
    lassign [benches_test::retention] status figures
    list $status [dict get $figures kept] [dict get $figures kept_gate_float] [dict get $figures overwritten]
} -result {0 1 1 1}

tcltest::test benches-13 {retention: vddc_na is the greater current, whichever value is kept} -body {
    set found {}
    # Kept 1 draws IA + IB and kept 0 draws IA.
    foreach {ia ib} {100 50 150 -50} {
        lassign [benches_test::retention [list IA $ia IB $ib]] status figures
        lappend found [format %.0f [dict get $figures vddc_na]] [format %.0f [dict get $figures vddc_na_1]] \
            [format %.0f [dict get $figures vddc_na_0]]
    }
    set found
} -result {150 150 100 150 100 150}

tcltest::test benches-14 {retention: a keeper on VDD loses both values, kept 0} -body {
    lassign [benches_test::retention {LOSE 1}] status figures
    list $status [dict get $figures kept]
} -result {0 0}

tcltest::test benches-15 {retention: VDD that never falls below 50 mV gives kept 0, though Q reads back} -body {
    lassign [benches_test::retention {STUCK 1}] status figures
    list $status [dict get $figures kept] [expr {[dict get $figures vdd_off_max_mv] > 50}]
} -result {0 0 1}

tcltest::test benches-16 {retention: a Q that does not come back gives kept 0} -body {
    lassign [benches_test::retention {QON 0}] status figures
    list $status [dict get $figures kept] [dict get $figures overwritten]
} -result {0 0 0}

tcltest::test benches-17 {retention: a missing header fails the run} -body {
    set cells [benches_test::stub retention_stub.spice {LOSE 0 QON 1 IA 1 IB 2 RON 10 STUCK 0}]
    set cells [string range $cells 0 [string first ".subckt mrl_hdrsw_1" $cells]-1]
    lassign [benches_test::run retention $cells] status figures
    list $status [dict exists $figures kept]
} -result {1 0}

# ------------------------------------------------------------------------
# stress.test    stress script on small cases, and the stress bench
# ------------------------------------------------------------------------

package require tcltest 2.5

namespace eval stress_test {
    variable root $::mrl_root
    variable cases [file join $::mrl_root tests cases stress]
    variable dir [tcltest::makeDirectory stress_test]

    # Nodes of the instances in tests/cases/stress/run.sp
    variable nodes {vdd q_a q_b q_c xa.x xa.nq xb.x xb.nq xc.pu xc.x xc.nq xc.n1}

    proc read_file {path} {
        set in [open $path r]
        set text [read $in]
        close $in
        return $text
    }

    proc write_file {path text} {
        set out [open $path w]
        puts -nonewline $out $text
        close $out
    }

    # ASCII raw file in ngspice's layout, at 0, 1 and 2 ns, every node at 0 V unless given
    proc raw {waves {leave ""}} {
        variable nodes
        set names [lsearch -all -inline -not -exact $nodes $leave]
        set text "Title: stress cases\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        append text "No. Variables: [expr {[llength $names] + 1}]\nNo. Points: 3\nVariables:\n"
        append text "\t0\ttime\ttime\n"
        set index 0
        foreach name $names {
            append text "\t[incr index]\tv($name)\tvoltage\n"
        }
        append text "Values:\n"
        foreach point {0 1 2} time {0 1e-09 2e-09} {
            append text " $point\t[format %.15e $time]\n"
            foreach name $names {
                set wave [expr {[dict exists $waves $name] ? [dict get $waves $name] : {0 0 0}}]
                append text "\t[format %.15e [lindex $wave $point]]\n"
            }
            append text "\n"
        }
        return $text
    }

    # Run benches/stress.py on a folder of the given files, return {status figures output worst}
    proc post {files} {
        variable root
        variable dir
        set folder [file join $dir case]
        file delete -force $folder
        file mkdir $folder
        dict for {name text} $files {
            write_file [file join $folder $name] $text
        }
        set ::env(SIGNOFF_DIR) $folder
        set here [pwd]
        cd $root
        set status [catch {exec python3 benches/stress.py 2>@1} output]
        cd $here
        unset ::env(SIGNOFF_DIR)
        set figures {}
        foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
            dict set figures $name $value
        }
        set worst ""
        if {[file exists [file join $folder stress_worst.txt]]} {
            set worst [read_file [file join $folder stress_worst.txt]]
        }
        list $status $figures $output $worst
    }

    # Fixture files, with edits to cells.spice and a raw file of the given waves
    proc files {waves {cells {}} {leave ""}} {
        variable cases
        dict create \
            cells.spice [string map $cells [read_file [file join $cases cells.spice]]] \
            run.sp      [read_file [file join $cases run.sp]] \
            stress.raw  [raw $waves $leave]
    }

    # Worst row of one cell in stress_worst.txt, as {instance device pair volts time_ns}
    proc worst_of {worst cell} {
        foreach line [split $worst \n] {
            if {[lindex $line 0] eq $cell} {
                return [list [lindex $line 1] [lindex $line 2] [lindex $line 4] [lindex $line 5] [lindex $line 7]]
            }
        }
        return "no row for $cell"
    }
}

# -- Figures ---------------------------------------------------------------

tcltest::test stress-1 {1.61 V on M2 of the VB-ST latch and 1.59 V on that of the retention latch} -body {
    lassign [stress_test::post [stress_test::files {xa.x {0 1.61 0} xc.x {0 0 1.59}}]] status figures output worst
    list $status [dict get $figures vbst_max_v] [dict get $figures ret_max_v] \
        [stress_test::worst_of $worst mrl_latvbst_1] [stress_test::worst_of $worst mrl_rlatvbst_1]
} -result {0 1.61 1.59 {xa XM2 vgs 1.6100 1.000} {xc XM2 vgs 1.5900 2.000}}

tcltest::test stress-2 {share of the rating: 1.61 V of 1.6 V, and 1.59 V on the gate of an HV device rated 3.0 V} -body {
    lassign [stress_test::post [stress_test::files {xa.x {0 1.61 0} xc.x {0 0 1.59}}]] status figures
    list [dict get $figures vbst_rating_pct] [dict get $figures ret_rating_pct]
} -result {100.625 53}

tcltest::test stress-3 {the greater of two devices, whichever comes first} -body {
    set found {}
    # Q at 1.5 V gives MP5 both VGD = -1.5 V and VDS = 1.5 V. The report names the first in the order
    # VGS, VGD, VGB, VDS, VDB, VSB.
    foreach waves {{xa.x {0 1.3 0} q_a {0 0 1.5}} {xa.x {0 1.5 0} q_a {0 0 1.3}}} {
        lassign [stress_test::post [stress_test::files $waves]] status figures output worst
        lappend found [dict get $figures vbst_max_v] [lrange [stress_test::worst_of $worst mrl_latvbst_1] 0 2]
    }
    set found
} -result {1.5 {xa XMP5 vgd} 1.5 {xa XM2 vgs}}

tcltest::test stress-4 {the greater of two instances, whichever comes first} -body {
    set found {}
    foreach waves {{xa.x {0 1.2 0} xb.x {0 1.4 0}} {xa.x {0 1.4 0} xb.x {0 1.2 0}}} {
        lassign [stress_test::post [stress_test::files $waves]] status figures output worst
        lappend found [dict get $figures vbst_max_v] [lindex [stress_test::worst_of $worst mrl_latvbst_1] 0]
    }
    set found
} -result {1.4 xb 1.4 xa}

tcltest::test stress-5 {the greater of two pairs of one device, the first pair or the last} -body {
    set found {}
    # M2 of xa: VGS = X - NQ = 1.5 V, then VSB = NQ = 1.5 V with VGS = -1.0 V and VDS = -1.0 V.
    foreach waves {{xa.x {0 0.5 0} xa.nq {0 -1.0 0}} {xa.x {0 0.5 0} xa.nq {0 1.5 0} vdd {0 0.5 0} q_a {0 0.5 0}}} {
        lassign [stress_test::post [stress_test::files $waves]] status figures output worst
        lappend found [dict get $figures vbst_max_v] [lrange [stress_test::worst_of $worst mrl_latvbst_1] 1 2]
    }
    set found
} -result {1.5 {XM2 vgs} 1.5 {XM2 vsb}}

tcltest::test stress-6 {a negative difference larger than the positive one gives its magnitude, in either order} -body {
    set found {}
    foreach wave {{0 1.2 -1.5} {0 -1.5 1.2} {0 1.5 -1.2}} {
        lassign [stress_test::post [stress_test::files [list xc.x $wave]]] status figures output worst
        lappend found [dict get $figures ret_max_v] [lindex [stress_test::worst_of $worst mrl_rlatvbst_1] 4]
    }
    set found
} -result {1.5 2.000 1.5 1.000 1.5 1.000}

# -- Failures --------------------------------------------------------------

tcltest::test stress-7 {no cells.spice: the script fails and names both cells} -body {
    set files [dict remove [stress_test::files {}] cells.spice]
    lassign [stress_test::post $files] status figures output
    list $status [dict size $figures] [regexp {mrl_latvbst_1, mrl_rlatvbst_1: cannot read .*cells.spice} $output]
} -result {1 0 1}

tcltest::test stress-8 {a device line cut short fails and names its cell} -body {
    lassign [stress_test::post [stress_test::files {} {"XM2  PU   X   NQ   VSS   sg13_hv_nmos" "XM2  PU   X"}]] \
        status figures output
    list $status [dict size $figures] [regexp -line {^stress: mrl_rlatvbst_1: .*cannot read device line} $output]
} -result {1 0 1}

tcltest::test stress-9 {a MOS of the kit with three nodes fails and names its cell} -body {
    lassign [stress_test::post [stress_test::files {} {"XMP5 Q    NQ  VDD  VDDC" "XMP5 Q    NQ  VDD"}]] \
        status figures output
    list $status [dict size $figures] [regexp -line {^stress: mrl_latvbst_1: .*XMP5 has 3 nodes} $output]
} -result {1 0 1}

tcltest::test stress-10 {a cell missing from cells.spice fails and names it} -body {
    set cells [list ".subckt mrl_rlatvbst_1" ".subckt mrl_other_1"]
    lassign [stress_test::post [stress_test::files {} $cells]] status figures output
    list $status [dict size $figures] [regexp -line {^stress: mrl_rlatvbst_1: no subckt mrl_rlatvbst_1} $output]
} -result {1 0 1}

tcltest::test stress-11 {a cell with no device line fails and names it} -body {
    set cells [list "XM2  VDD  X   NQ   VSS   sg13_lv_nmos w=0.15u l=0.50u ng=1\n" "" \
        "XMP5 Q    NQ  VDD  VDDC  sg13_lv_pmos w=0.72u l=0.13u\n+ ng=1\n" ""]
    lassign [stress_test::post [stress_test::files {} $cells]] status figures output
    list $status [dict size $figures] [regexp -line {^stress: mrl_latvbst_1: subckt mrl_latvbst_1 .* has no device line} $output]
} -result {1 0 1}

tcltest::test stress-12 {an instance that calls another subckt fails, as the script reads flat cells} -body {
    set cells [list "Cx   X    VSS  1f" "Xsub X NQ VSS mrl_part_1" \
        ".ends mrl_rlatvbst_1" ".ends mrl_rlatvbst_1\n.subckt mrl_part_1 A B C\nRa A B 1k\n.ends mrl_part_1"]
    lassign [stress_test::post [stress_test::files {} $cells]] status figures output
    list $status [dict size $figures] [regexp -line {^stress: mrl_latvbst_1: .*calls subckt mrl_part_1} $output]
} -result {1 0 1}

tcltest::test stress-13 {no raw file: the script fails and names both cells} -body {
    set files [dict remove [stress_test::files {}] stress.raw]
    lassign [stress_test::post $files] status figures output
    list $status [dict size $figures] [regexp -line {^stress: mrl_latvbst_1, mrl_rlatvbst_1: no waveforms} $output]
} -result {1 0 1}

tcltest::test stress-14 {a raw file cut short fails} -body {
    set files [stress_test::files {xa.x {0 1.61 0}}]
    set text [dict get $files stress.raw]
    dict set files stress.raw [string range $text 0 end-60]
    lassign [stress_test::post $files] status figures output
    list $status [dict size $figures] [regexp -line {^stress: mrl_latvbst_1, mrl_rlatvbst_1: .*numbers, not} $output]
} -result {1 0 1}

tcltest::test stress-15 {a raw file with a word among its values fails} -body {
    set files [stress_test::files {xa.x {0 1.61 0}}]
    dict set files stress.raw [regsub {1\.610000000000000e\+00} [dict get $files stress.raw] {1.61e+00x}]
    lassign [stress_test::post $files] status figures output
    list $status [dict size $figures] [regexp -line {^stress: mrl_latvbst_1, mrl_rlatvbst_1: .*cannot read the values} $output]
} -result {1 0 1}

tcltest::test stress-16 {a raw file with no header fails} -body {
    set files [stress_test::files {}]
    dict set files stress.raw "0 0 0\n1 1 1\n"
    lassign [stress_test::post $files] status figures output
    list $status [dict size $figures] [regexp -line {^stress: mrl_latvbst_1, mrl_rlatvbst_1: .*not an ngspice raw file} $output]
} -result {1 0 1}

tcltest::test stress-17 {a node with no waveform fails and names its cell} -body {
    lassign [stress_test::post [stress_test::files {} {} xc.pu]] status figures output
    list $status [dict size $figures] [regexp -line {^stress: mrl_rlatvbst_1: node pu of xc} $output]
} -result {1 0 1}

# -- Stress bench against the bootstrap bench ------------------------------

namespace eval stress_test {
    # signoff sim of both benches at tt, 1.32 V and 25 C on the schematics
    proc sim {} {
        variable root
        variable dir
        set out [file join $dir sim]
        set here [pwd]
        cd $root
        set status [catch {exec signoff sim signoff/mosretainlatch.toml bootstrap stress --corner tt --schematic \
            --at vdd=1.32 --at temp=25 --out $out 2>@1} output]
        cd $here
        set figures {}
        foreach {bench log} {bootstrap run.log stress run.log stress post.log} {
            set paths [glob -nocomplain -directory [file join $out spec $bench] */$log]
            if {[llength $paths] != 1} {
                error "[llength $paths] logs $log of bench $bench in $out:\n$output"
            }
            foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} [read_file [lindex $paths 0]]] {
                dict set figures $bench.$name $value
            }
        }
        list $status $figures $output
    }
}

# Both decks run the same D fall, with different time steps, so their peaks of X differ by step noise
# alone. The 1% allowance covers that and still fails a reading that misses the sequence or halves it.
tcltest::test stress-18 {stress bench: vbst_max_v is at least the bootstrap bench's peak of X} -body {
    lassign [stress_test::sim] status figures output
    set peak [expr {[dict get $figures bootstrap.vbst_x_peak_mv] / 1000.0}]
    list [expr {[dict get $figures stress.seq_ok] == 1}] [expr {[dict get $figures stress.vbst_max_v] >= 0.99 * $peak}] \
        [expr {[dict get $figures stress.ret_max_v] > 1.32}]
} -result {1 1 1}

# ------------------------------------------------------------------------
# run.tcl    study decks at tt and ss, or the study's corners
# ------------------------------------------------------------------------

namespace eval study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Locked corners, as model section, temperature, supply and decks
    variable corners {
        tt {mos_tt 25 1.2 *}
        ss {mos_ss 125 1.08 *}
    }
}

# -- Corners ---------------------------------------------------------------

# A study's corners file, one corner a line: name, model section, temperature, supply and the decks
# that run there, as globs joined by commas.
proc study::read_corners {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    set corners {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words name section temp vdd decks
        if {[llength $words] != 5 || ![regexp {^[a-z]\w*$} $name] || ![regexp {^mos_} $section]
                || ![string is double -strict $temp] || ![string is double -strict $vdd]} {
            error "$path:$number: not NAME SECTION TEMP VDD DECKS: $line"
        }
        if {[dict exists $corners $name]} {
            error "$path:$number: corner $name given twice"
        }
        dict set corners $name [list $section $temp $vdd $decks]
    }
    if {$corners eq ""} {
        error "$path lists no corner"
    }
    return $corners
}

# -- Run folder ------------------------------------------------------------

# Append one thread to the kit's start-up file, because the kit's file alone runs two.
proc study::spiceinit {folder} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set in [open $kit r]
    set text [read $in]
    close $in
    set out [open [file join $folder .spiceinit] w]
    puts $out $text
    puts $out "set num_threads=1"
    close $out
}

proc study::corner_inc {folder section temp vdd} {
    set out [open [file join $folder corner.inc] w]
    puts $out ".lib cornerMOSlv.lib $section\n.lib cornerMOShv.lib $section\n.temp $temp\n.param vdd=$vdd"
    close $out
}

# -- Decks -----------------------------------------------------------------

# One deck, figures as {name value} pairs
proc study::run_deck {folder deck} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    # The kit's start-up file names its models through $PDK.
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    set in [open $log r]
    set text [read $in]
    close $in
    if {$status} {
        error "$deck: ngspice failed: $message (see $log)"
    }
    if {[regexp -line {^.*(Error|error:|failed).*$} $text line]} {
        error "$deck: $line (see $log)"
    }
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^([a-z_]\w*)\s+=\s+(\S+)} $text] {
        lappend figures [list $name $value]
    }
    if {$figures eq ""} {
        error "$deck: no figure in $log"
    }
    return $figures
}

# Optional script of the study, prepare.tcl or report.tcl, run in a folder
proc study::script {source name folder args} {
    set script [file join $source $name]
    if {![file exists $script]} {
        return
    }
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh $script {*}$args 2>@1} message]
    cd $here
    if {$status} {
        error "$name: $message"
    }
}

# Command and commit of the run, for the figures file
proc study::provenance {argv} {
    variable root
    set lines [list "# tclsh study/run.tcl [join $argv]"]
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {
        lappend lines "# commit unknown"
    } else {
        set status [exec git -C $root status --porcelain --untracked-files=no]
        lappend lines "# commit $commit[expr {$status eq "" ? "" : " with local changes"}]"
    }
    return $lines
}

# -- Main ------------------------------------------------------------------

proc study::main {argv} {
    variable root
    variable corners
    lassign $argv study
    set cells [lrange $argv 1 end]
    set source [file join $root study $study]
    if {[string match */* $study]} {
        set source [file normalize $study]
    }
    set decks [lsort [glob -nocomplain -directory $source *.sp]]
    if {$study eq "" || $decks eq ""} {
        error "usage: tclsh study/run.tcl STUDY \[CELL...\] (the study's folder must hold *.sp decks)"
    }
    if {[file exists [file join $source corners]]} {
        set corners [read_corners [file join $source corners]]
    }
    set top [file join $root build study [file tail $source]]
    file delete -force $top
    file mkdir $top
    set figures [open [file join $top figures.txt] w]
    puts $figures [join [provenance $argv] \n]

    foreach {corner entry} $corners {
        lassign $entry section temp vdd pattern
        puts $figures "# corner $corner $section $temp $vdd"
        set folder [file join $top $corner]
        file mkdir $folder
        spiceinit $folder
        corner_inc $folder $section $temp $vdd
        foreach cell $cells {
            set netlist [file join $root build extracted $cell.spice]
            if {![file exists $netlist]} {
                error "no extracted netlist of $cell: run make extract"
            }
            file copy $netlist $folder
        }
        script $source prepare.tcl $folder $corner
        set chosen {}
        foreach deck $decks {
            foreach glob [split $pattern ,] {
                if {[string match $glob [file tail $deck]]} {
                    lappend chosen $deck
                    break
                }
            }
        }
        if {$chosen eq ""} {
            error "corner $corner: no deck matches $pattern"
        }
        foreach deck $chosen {
            file copy $deck $folder
            foreach figure [run_deck $folder $deck] {
                set line "$corner [file rootname [file tail $deck]] [lindex $figure 0] = [lindex $figure 1]"
                puts $line
                puts $figures $line
            }
        }
    }
    close $figures
    script $source report.tcl $top
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr "study: $message"
        exit 1
    }
}

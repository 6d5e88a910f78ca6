# ------------------------------------------------------------------------
# run.tcl    study decks at tt and ss
# ------------------------------------------------------------------------

namespace eval study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Locked corners, as model section, temperature and supply
    variable corners {
        tt {mos_tt 25 1.2}
        ss {mos_ss 125 1.08}
    }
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
    puts $out ".lib cornerMOSlv.lib $section\n.temp $temp\n.param vdd=$vdd"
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

# Optional prepare.tcl of the study
proc study::prepare {source folder corner} {
    set script [file join $source prepare.tcl]
    if {![file exists $script]} {
        return
    }
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh $script $corner 2>@1} message]
    cd $here
    if {$status} {
        error "prepare.tcl: $message"
    }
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
    foreach {corner entry} $corners {
        lassign $entry section temp vdd
        set folder [file join $root build study [file tail $source] $corner]
        file delete -force $folder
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
        prepare $source $folder $corner
        foreach deck $decks {
            file copy $deck $folder
            foreach figure [run_deck $folder $deck] {
                puts "$corner [file rootname [file tail $deck]] [lindex $figure 0] = [lindex $figure 1]"
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr "study: $message"
        exit 1
    }
}

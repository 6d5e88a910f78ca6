# ------------------------------------------------------------------------
# run.tcl    Magic batch runner for one cell script
# ------------------------------------------------------------------------

# Take the arguments after this file's name, because Magic's argv also holds its own options.
set args [lrange $argv [expr {[lsearch -glob $argv *run.tcl] + 1}] end]
set cell [lindex $args 0]
set script [file join [file dirname [info script]] .. cells $cell $cell.tcl]
if {[llength $args] > 1} {
    set script [lindex $args 1]
}

if {$cell eq "" || [llength $args] > 2} {
    puts stderr "usage: magic ... magic/run.tcl CELL \[SCRIPT\]"
    exit 1
}

if {[catch {source $script} message]} {
    puts stderr "magic: $cell: $message"
    exit 1
}
exit 0

# ------------------------------------------------------------------------
# report.tcl    count of the run's figures
# ------------------------------------------------------------------------

set in [open figures.txt r]
set lines [split [string trim [read $in]] \n]
close $in
set out [open report.txt w]
puts $out "figures [llength [lsearch -all -regexp $lines {^[a-z]}]]"
close $out

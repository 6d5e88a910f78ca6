# ------------------------------------------------------------------------
# all.tcl    unit tests in one interpreter
# ------------------------------------------------------------------------
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set ::mrl_root [file dirname $here]
# Scratch folders under build/
file mkdir [file join $::mrl_root build tests]
tcltest::configure -verbose {body error} -tmpdir [file join $::mrl_root build tests] {*}$argv
if {[lsearch -exact $argv -match] >= 0} {
    set ::matching 1
}
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
if {$skipped > 0 && ![info exists ::matching]} {
    # A skipped test is an unrun check, so it counts as a failure unless -match narrowed the run.
    puts "skipped: [join [array names tcltest::skippedBecause] ", "]"
    incr failed $skipped
}
if {$passed + $failed == 0} {
    puts "no test ran"
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

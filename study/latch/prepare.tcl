# ------------------------------------------------------------------------
# prepare.tcl    latch study device under test
# ------------------------------------------------------------------------

# One latch netlist in the run folder
set netlists [glob -nocomplain mrl_*.spice]
if {[llength $netlists] != 1} {
    puts stderr "prepare: the latch study takes one cell, not [llength $netlists] ([join $netlists {, }])"
    exit 1
}
set netlist [lindex $netlists 0]
set cell [file rootname $netlist]
set in [open $netlist r]
set text [read $in]
close $in

# Pin order of dut
# A retention latch gets VDDC on SLEEP_B, so that GATE alone opens it.
if {[regexp -line "^\\.subckt\\s+$cell\\s+D\\s+GATE\\s+Q\\s+VDD\\s+VSS\\s+VDDC\\s*$" $text]} {
    set pins "D GATE Q VDD VSS VDDC"
} elseif {[regexp -line "^\\.subckt\\s+$cell\\s+D\\s+GATE\\s+SLEEP_B\\s+Q\\s+VDD\\s+VSS\\s+VDDC\\s*$" $text]} {
    set pins "D GATE VDDC Q VDD VSS VDDC"
} else {
    puts stderr "prepare: $netlist holds no subcircuit $cell with the pins D GATE Q VDD VSS VDDC\
        or D GATE SLEEP_B Q VDD VSS VDDC"
    exit 1
}

# Wrapper the decks include
set out [open dut.inc w]
puts $out "* Written by study/latch/prepare.tcl: the latch under test is $cell."
puts $out ".include $netlist"
puts $out ".subckt dut D GATE Q VDD VSS VDDC"
puts $out "Xcell $pins $cell"
puts $out ".ends dut"
close $out

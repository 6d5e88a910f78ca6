# ------------------------------------------------------------------------
# prepare.tcl    resistor include for the prepared RC step
# ------------------------------------------------------------------------

set out [open r.inc w]
puts $out "R1 in out 2k"
close $out

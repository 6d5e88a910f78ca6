# ------------------------------------------------------------------------
# supplies.tcl    supply pins to supply nets
# ------------------------------------------------------------------------

# Source this before any dont_touch is set, because ODB connects no pin of a dont_touch instance.
add_global_connection -net {VDDC} -pin_pattern {^VDDC$} -power
add_global_connection -net {VDD}  -pin_pattern {^VDD$}  -power
add_global_connection -net {VSS}  -pin_pattern {^VSS$}  -ground
global_connect

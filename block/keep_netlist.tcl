# ------------------------------------------------------------------------
# keep_netlist.tcl    dont_touch on the netlist and SLEEP_B
# ------------------------------------------------------------------------

# Join the supply pins first, because ODB connects no pin of a dont_touch instance afterwards.
source [file join $::env(PLATFORM_DIR) supplies.tcl]

proc keep_netlist {} {
  set insts [get_cells *]
  set_dont_touch $insts

  # SLEEP_B can be kept this early, because no later step joins a pin to it.
  set_dont_touch [get_nets SLEEP_B]
  return [llength $insts]
}

puts "keep_netlist.tcl: dont_touch on [keep_netlist] instances and on the net SLEEP_B"

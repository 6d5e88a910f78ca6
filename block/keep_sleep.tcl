# ------------------------------------------------------------------------
# keep_sleep.tcl    dont_touch on the header control SLEEP
# ------------------------------------------------------------------------

# Run only after pdngen has joined the headers to SLEEP, because ODB joins no pin to a dont_touch net.
proc keep_sleep {} {
  set net [get_nets SLEEP]
  set_dont_touch $net
  return [llength [get_pins -of_objects $net]]
}

puts "keep_sleep.tcl: dont_touch on the net SLEEP and its [keep_sleep] pins"

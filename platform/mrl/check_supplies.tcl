# ------------------------------------------------------------------------
# check_supplies.tcl    supply connectivity check
# ------------------------------------------------------------------------

proc check_supply {net need_terminal} {
  set report [file join $::env(REPORTS_DIR) "6_supply_$net.rpt"]
  if {$need_terminal} {
    check_power_grid -net $net -error_file $report
  } else {
    check_power_grid -net $net -dont_require_terminals -error_file $report
  }
}

# Run only after the fill, because the VDDC band is open in every gap before it. VDD has no block pin,
# so its check needs no terminal.
check_supply VDDC 1
check_supply VSS  1
check_supply VDD  0
puts "check_supplies.tcl: VDDC, VSS and VDD are each one connected net"

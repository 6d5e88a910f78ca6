# ------------------------------------------------------------------------
# tap_case.tcl    tap step cases
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]

# A fill cell on a tap's site moves that tap one site, just past the limit.
switch $::env(MRL_CASE) {
    one_row      {row r0 0 75 R0}
    one_row_moved {
        row r0 0 75 R0
        place mrl_fill_1 f0 18.24 0 R0
    }
    three_taps   {row r0 0 225 R0}
    middle_moved {
        row r0 0 225 R0
        place mrl_fill_1 f0 53.28 0 R0
    }
}

set ::env(TAP_CELL_NAME)    mrl_tap_1
set ::env(ENDCAP_CELL_NAME) mrl_fill_1
source [file join $root platform mrl tapcell.tcl]

foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] in {mrl_tap_1 mrl_fill_1}} {
        puts "placed [$inst getName] at x = [expr {[lindex [$inst getLocation] 0] / double($dbu)}]"
    }
}

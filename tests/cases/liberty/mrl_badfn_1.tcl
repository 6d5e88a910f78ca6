# ------------------------------------------------------------------------
# mrl_badfn_1.tcl    Liberty case, function names no pin
# ------------------------------------------------------------------------

pg_pins {
    VDD {pg_type primary_power}
    VSS {pg_type primary_ground}
}
pins {
    D {direction input}
    Q {direction output function "D&CLK"}
}

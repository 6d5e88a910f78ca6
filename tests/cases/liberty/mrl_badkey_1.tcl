# ------------------------------------------------------------------------
# mrl_badkey_1.tcl    Liberty case, unknown key
# ------------------------------------------------------------------------

pg_pins {
    VDD {pg_type primary_power}
    VSS {pg_type primary_ground}
}
pins {
    D {direction input}
}
timing {D 0.1}

# ------------------------------------------------------------------------
# mrl_nodir_1.tcl    Liberty case, pin with no direction
# ------------------------------------------------------------------------

pg_pins {
    VDD {pg_type primary_power}
    VSS {pg_type primary_ground}
}
pins {
    D    {direction input}
    GATE {}
    Q    {direction output function IQ}
}
latch {variable IQ enable GATE data_in D}

# ------------------------------------------------------------------------
# mrl_badenable_1.tcl    Liberty case, latch enable names no pin
# ------------------------------------------------------------------------

pg_pins {
    VDD {pg_type primary_power}
    VSS {pg_type primary_ground}
}
pins {
    D    {direction input}
    GATE {direction input}
    Q    {direction output function IQ}
}
latch {variable IQ enable GATE&SLEEP_B data_in D}

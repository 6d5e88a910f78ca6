# ------------------------------------------------------------------------
# mrl_latref_1.tcl    Liberty description, reference latch
# ------------------------------------------------------------------------

pg_pins {
    VDD  {pg_type primary_power}
    VSS  {pg_type primary_ground}
    VDDC {pg_type nwell}
}
pins {
    D    {direction input}
    GATE {direction input}
    Q    {direction output function IQ}
}
latch {variable IQ enable GATE data_in D}

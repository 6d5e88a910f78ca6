# ------------------------------------------------------------------------
# mrl_rlatvbst_1.tcl    Liberty description, VB-ST retention latch
# ------------------------------------------------------------------------

pg_pins {
    VDD  {pg_type primary_power}
    VSS  {pg_type primary_ground}
    VDDC {pg_type backup_power}
}
pins {
    D       {direction input}
    GATE    {direction input}
    SLEEP_B {direction input power VDDC retention {save_restore 1}}
    Q       {direction output function IQ}
}
latch {variable IQ enable GATE&SLEEP_B data_in D}
retention mrl_rlatvbst_1

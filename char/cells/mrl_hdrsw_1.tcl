# ------------------------------------------------------------------------
# mrl_hdrsw_1.tcl    Liberty description, header switch
# ------------------------------------------------------------------------

pg_pins {
    VDDC {pg_type primary_power}
    VDD  {pg_type internal_power direction output switch_function SLEEP pg_function VDDC}
    VSS  {pg_type primary_ground}
}
pins {
    SLEEP {direction input power VDDC switch_pin true}
}
switch coarse_grain

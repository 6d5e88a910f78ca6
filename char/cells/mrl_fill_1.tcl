# ------------------------------------------------------------------------
# mrl_fill_1.tcl    Liberty description, fill cell
# ------------------------------------------------------------------------

pg_pins {
    VDD  {pg_type primary_power}
    VSS  {pg_type primary_ground}
    VDDC {pg_type primary_power}
}
pins {}
physical fill

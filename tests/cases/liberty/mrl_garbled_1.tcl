# ------------------------------------------------------------------------
# mrl_garbled_1.tcl    Liberty case, text that is no dict
# ------------------------------------------------------------------------

# The open brace is intended.
pg_pins {VDD {pg_type primary_power}
pins D direction input

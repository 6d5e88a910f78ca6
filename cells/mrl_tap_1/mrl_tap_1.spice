* ------------------------------------------------------------------------
* mrl_tap_1.spice    well tap schematic, no devices
* ------------------------------------------------------------------------

.subckt mrl_tap_1 VDD VSS VDDC
.ends mrl_tap_1

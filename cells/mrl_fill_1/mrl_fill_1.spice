* ------------------------------------------------------------------------
* mrl_fill_1.spice    Filler schematic, no devices
* ------------------------------------------------------------------------

.subckt mrl_fill_1 VDD VSS VDDC
.ends mrl_fill_1

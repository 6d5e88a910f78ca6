* ------------------------------------------------------------------------
* mrl_fill_1.spice    filler schematic, no devices
* ------------------------------------------------------------------------

.subckt mrl_fill_1 VDD VSS VDDC
.ends mrl_fill_1

* ------------------------------------------------------------------------
* mrl_hdrsw_1.spice    header power switch schematic
* ------------------------------------------------------------------------

.subckt mrl_hdrsw_1 SLEEP VDD VSS VDDC
* Header PMOS, 8 fingers
XMP0 VDD SLEEP VDDC VDDC sg13_lv_pmos w=21.92u l=0.13u ng=8
.ends mrl_hdrsw_1

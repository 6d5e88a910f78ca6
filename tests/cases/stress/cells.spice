* ------------------------------------------------------------------------
* cells.spice    two small VB-ST cells for the stress script
* ------------------------------------------------------------------------

.subckt mrl_latvbst_1 D GATE Q VDD VSS VDDC
XM2  VDD  X   NQ   VSS   sg13_lv_nmos w=0.15u l=0.50u ng=1
XMP5 Q    NQ  VDD  VDDC  sg13_lv_pmos w=0.72u l=0.13u
+ ng=1
Cx   X    VSS  1f
.ends mrl_latvbst_1

.subckt mrl_rlatvbst_1 D GATE SLEEP_B Q VDD VSS VDDC
XM2  PU   X   NQ   VSS   sg13_hv_nmos w=0.15u l=0.50u ng=1
XMPC PU   N1  VDDC VDDC  sg13_lv_pmos w=0.72u l=0.13u ng=1
.ends mrl_rlatvbst_1

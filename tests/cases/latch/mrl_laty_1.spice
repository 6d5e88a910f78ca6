* ------------------------------------------------------------------------
* mrl_laty_1.spice    cell with other pins than the latch study
* ------------------------------------------------------------------------
.subckt mrl_laty_1 D GATE RESET Q VDD VSS VDDC
R1 D Q 1k
.ends mrl_laty_1

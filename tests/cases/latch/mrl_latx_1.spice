* ------------------------------------------------------------------------
* mrl_latx_1.spice    latch with the pins of the latch study
* ------------------------------------------------------------------------
.subckt mrl_latx_1 D GATE Q VDD VSS VDDC
R1 D Q 1k
.ends mrl_latx_1

* ------------------------------------------------------------------------
* mrl_latr_1.spice    retention latch pins, SLEEP_B between GATE and Q
* ------------------------------------------------------------------------
.subckt mrl_latr_1 D GATE SLEEP_B Q VDD VSS VDDC
R1 D Q 1k
.ends mrl_latr_1

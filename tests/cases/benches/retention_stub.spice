* ------------------------------------------------------------------------
* retention_stub.spice    stand-ins for mrl_rlatvbst_1 and mrl_hdrsw_1
* ------------------------------------------------------------------------
* Tests replace LOSE, QON, IA, IB, RON and STUCK with numbers in a copy of this file.
.subckt mrl_rlatvbst_1 D GATE SLEEP_B Q VDD VSS VDDC
* State on S, which follows D in 1 ns while GATE and SLEEP_B are both high
CS  S    VSS  1p
GW  VSS  S    cur='1e-3 * u(V(GATE) - V(VDDC) / 2) * u(V(SLEEP_B) - V(VDDC) / 2) * (V(D) - V(S))'
* LOSE = 1 stands for a keeper on VDD, which lets S fall while VDD is below half of VDDC
GL  S    VSS  cur='1e-3 * LOSE * u(V(VDDC) / 2 - V(VDD)) * V(S)'
BQ  Q    VSS  V = QON * V(VDD) * V(S) / V(VDDC)
* VDDC current in nA
BI  VDDC VSS  I = 1e-9 * (IA + IB * V(S) / V(VDDC))
.ends mrl_rlatvbst_1
.subckt mrl_hdrsw_1 SLEEP VDD VSS VDDC
* RON ohm while SLEEP is low, and 1 ohm always when STUCK = 1
GH  VDDC VDD  cur='(u(V(VDDC) / 2 - V(SLEEP)) / RON + STUCK) * (V(VDDC) - V(VDD))'
.ends mrl_hdrsw_1

* ------------------------------------------------------------------------
* ok.spice    keeper devices of mrl_rlatvbst_1 as Magic extracts them
* ------------------------------------------------------------------------
* Devices are renumbered, inner nets are lower case and some drains and sources are swapped, as in an
* extracted netlist. MS is drawn in two fingers.
.subckt mrl_rlatvbst_1 D GATE SLEEP_B Q VDD VSS VDDC
X0 VDDC VDDC a_5_1# VSS sg13_lv_nmos ad=50f pd=0.8u as=50f ps=0.8u w=0.15u l=0.13u pre_layout=0
X1 pu n1 VDDC VDDC sg13_lv_pmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.72u l=0.13u pre_layout=0
X2 nq x pu VSS sg13_lv_nmos ad=50f pd=0.8u as=50f ps=0.8u w=0.15u l=0.5u pre_layout=0
X3 nq x nq VSS sg13_lv_nmos ad=60f pd=0.7u as=60f ps=0.7u w=0.3u l=0.5u pre_layout=0
X4 a_5_1# a_5_1# a_7_1# VSS sg13_lv_nmos ad=50f pd=0.8u as=50f ps=0.8u w=0.15u l=0.13u pre_layout=0
X5 x a_7_1# a_7_1# VSS sg13_lv_nmos ad=50f pd=0.8u as=50f ps=0.8u w=0.15u l=0.13u pre_layout=0
X6 x VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.6u l=0.13u pre_layout=0
X7 nq n1 VDDC VDDC sg13_lv_pmos ad=80f pd=1.0u as=80f ps=1.0u w=0.5u l=0.13u pre_layout=0
X8 enb GATE VDDC VDDC sg13_lv_pmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.72u l=0.13u pre_layout=0
X9 n2 nq VDDC VDDC sg13_lv_pmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.72u l=0.13u pre_layout=0
X10 VSS nq n2 VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X11 VSS VSS x VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.6u l=0.13u pre_layout=0
Cw0 x VSS 1.0e-16
Cw1 a_5_1# VSS 2.0e-17
Cw2 a_7_1# x 1.5e-17
Cw3 pu VDDC 3.0e-17
.ends

* ------------------------------------------------------------------------
* two_mpc.spice    two PMOS that could each be MPC
* ------------------------------------------------------------------------
.subckt mrl_latvbst_1 D GATE Q VDD VSS VDDC
X0 VDD VDD a_1_2# VSS sg13_lv_nmos ad=50f pd=0.8u as=50f ps=0.8u w=0.15u l=0.13u pre_layout=0
X1 pu x nq VSS sg13_lv_nmos ad=50f pd=0.8u as=50f ps=0.8u
+ w=0.15u l=0.5u pre_layout=0
X2 nq x nq VSS sg13_lv_nmos ad=60f pd=0.7u as=60f ps=0.7u w=0.3u l=0.5u pre_layout=0
X3 nq n1 y VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X4 y n1 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X5 VDD nq y VSS sg13_lv_nmos ad=60f pd=0.7u as=60f ps=0.7u w=0.3u l=0.13u pre_layout=0
X6 a_3_2# a_1_2# a_1_2# VSS sg13_lv_nmos ad=50f pd=0.8u as=50f ps=0.8u w=0.15u l=0.13u pre_layout=0
X7 a_3_2# a_3_2# x VSS sg13_lv_nmos ad=50f pd=0.8u as=50f ps=0.8u w=0.15u l=0.13u pre_layout=0
X8 VSS VSS x VSS sg13_lv_nmos ad=0.2p pd=2.2u as=0.2p ps=2.2u w=1.2u l=0.13u pre_layout=0
X9 pu n1 VDD VDDC sg13_lv_pmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.72u l=0.13u pre_layout=0
X10 VDD n1 nq VDDC sg13_lv_pmos ad=80f pd=1.0u as=80f ps=1.0u w=0.5u l=0.13u pre_layout=0
X11 n2 nq VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X12 n2 nq VDD VDDC sg13_lv_pmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.72u l=0.13u pre_layout=0
X13 VDD n1 pu VDDC sg13_lv_pmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.72u l=0.13u pre_layout=0
Cw0 x VSS 1.0e-16
Cw1 a_1_2# VSS 2.0e-17
Cw2 a_3_2# x 1.5e-17
Cw3 pu VDD 3.0e-17
.ends

* ------------------------------------------------------------------------
* two_m3.spice    two devices of M3 size
* ------------------------------------------------------------------------
.subckt mrl_latvbst_1 D GATE Q VDD VSS VDDC
X0 VDD VDD x VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X1 VDD x nq VSS sg13_lv_nmos ad=50f pd=0.8u as=50f ps=0.8u
+ w=0.15u l=0.5u pre_layout=0
X2 nq x nq VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.5u pre_layout=0
X3 nq n1 y VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X4 y n1 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.5u pre_layout=0
X5 VDD nq y VSS sg13_lv_nmos ad=60f pd=0.7u as=60f ps=0.7u w=0.3u l=0.13u pre_layout=0
Cw0 x VSS 1.0e-16
.ends

* ------------------------------------------------------------------------
* no_m2.spice    no device of M2 size, M2 at L 0.13 um
* ------------------------------------------------------------------------
.subckt mrl_rlatvbst_1 D GATE SLEEP_B Q VDD VSS VDDC
X0 VDDC VDDC x VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X1 pu n1 VDDC VDDC sg13_lv_pmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.72u l=0.13u pre_layout=0
X2 pu x nq VSS sg13_lv_nmos ad=50f pd=0.8u as=50f ps=0.8u w=0.15u l=0.13u pre_layout=0
X3 nq x nq VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.5u pre_layout=0
.ends

* ------------------------------------------------------------------------
* mrl_latvbst_1.spice    VB-ST latch schematic
* ------------------------------------------------------------------------

* PMOS bodies are on VDDC, the NWell supply of the template, even where the
* source is VDD.
.subckt mrl_latvbst_1 D GATE Q VDD VSS VDDC
* I0, GATE inverter
XMN0 GATEB GATE  VSS VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP0 GATEB GATE  VDD VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* TG1, D to N1
XMN1 D     GATE  N1  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP1 D     GATEB N1  VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* TG2, N2 to N1
XMN2 N2    GATEB N1  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 N2    GATE  N1  VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* I1, VB-ST stage
* X starts three diode drops below VDD and MS, an off NMOS, bleeds it, so that
* M3's bootstrap keeps X within the 1.6 V rating at 1.32 V. MPQ, gated by N1,
* carries NQ's rise, which M2 alone cannot do with X held that low.
XM1A VDD   VDD   XC1 VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XM1B XC1   XC1   XC2 VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XM1C XC2   XC2   X   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMS  X     VSS   VSS VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1
XMPC PU    N1    VDD VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
XMPQ NQ    N1    VDD VDDC sg13_lv_pmos w=0.50u l=0.13u ng=1
XM2  PU    X     NQ  VSS  sg13_lv_nmos w=0.15u l=0.50u ng=1
XM3  NQ    X     NQ  VSS  sg13_lv_nmos w=0.30u l=0.50u ng=1
XM4  NQ    N1    Y   VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XM5  Y     N1    VSS VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XM6  VDD   NQ    Y   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
* I3, feedback inverter
XMN4 N2    NQ    VSS VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP4 N2    NQ    VDD VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* I2, output inverter
XMN5 Q     NQ    VSS VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP5 Q     NQ    VDD VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
.ends mrl_latvbst_1

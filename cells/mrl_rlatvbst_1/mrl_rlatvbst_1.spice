* ------------------------------------------------------------------------
* mrl_rlatvbst_1.spice    VB-ST retention latch schematic
* ------------------------------------------------------------------------

* PMOS bodies are on VDDC, the NWell supply of the template, even where the
* source is VDD.
.subckt mrl_rlatvbst_1 D GATE SLEEP_B Q VDD VSS VDDC
* Enable on VDDC, EN = GATE and SLEEP_B
XMNA ENB  GATE    NA   VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMNB NA   SLEEP_B VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMPA ENB  GATE    VDDC VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
XMPB ENB  SLEEP_B VDDC VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
XMN0 EN   ENB     VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP0 EN   ENB     VDDC VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* TG1, D to N1
XMN1 D    EN      N1   VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP1 D    ENB     N1   VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* TG2, N2 to N1
XMN2 N2   ENB     N1   VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 N2   EN      N1   VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* I1, VB-ST stage on VDDC
* X starts three diode drops below VDDC and MS, an off NMOS, bleeds it, so that
* M3's bootstrap keeps X within the 1.6 V rating at 1.32 V. MPC turns off while
* N1 is high, which cuts the static path through M2 while NQ is held low. MPQ,
* gated by N1, carries NQ's rise, which M2 alone cannot do with X held that low.
XM1A VDDC VDDC    XC1  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XM1B XC1  XC1     XC2  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XM1C XC2  XC2     X    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMS  X    VSS     VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1
XMPC PU   N1      VDDC VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
XMPQ NQ   N1      VDDC VDDC sg13_lv_pmos w=0.50u l=0.13u ng=1
XM2  PU   X       NQ   VSS  sg13_lv_nmos w=0.15u l=0.50u ng=1
XM3  NQ   X       NQ   VSS  sg13_lv_nmos w=0.30u l=0.50u ng=1
XM4  NQ   N1      Y    VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XM5  Y    N1      VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XM6  VDDC NQ      Y    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
* I3, feedback inverter on VDDC
XMN4 N2   NQ      VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP4 N2   NQ      VDDC VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* I2, output inverter on VDD
XMN5 Q    NQ      VSS  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP5 Q    NQ      VDD  VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
.ends mrl_rlatvbst_1

* ------------------------------------------------------------------------
* mrl_latref_1.spice    reference latch schematic
* ------------------------------------------------------------------------

* PMOS bodies are on VDDC, the NWell supply of the template, even where the
* source is VDD.
.subckt mrl_latref_1 D GATE Q VDD VSS VDDC
* I0, GATE inverter
XMN0 GATEB GATE  VSS VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP0 GATEB GATE  VDD VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* TG1, D to N1
XMN1 D     GATE  N1  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP1 D     GATEB N1  VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* TG2, N2 to N1
XMN2 N2    GATEB N1  VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP2 N2    GATE  N1  VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* I1, N1 to NQ
XMN3 NQ    N1    VSS VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP3 NQ    N1    VDD VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* I3, feedback inverter
XMN4 N2    NQ    VSS VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP4 N2    NQ    VDD VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
* I2, output inverter
XMN5 Q     NQ    VSS VSS  sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP5 Q     NQ    VDD VDDC sg13_lv_pmos w=0.72u l=0.13u ng=1
.ends mrl_latref_1

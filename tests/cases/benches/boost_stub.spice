* ------------------------------------------------------------------------
* boost_stub.spice    behavioural stand-in for mrl_latvbst_1
* ------------------------------------------------------------------------
* Tests replace NQF, X0 and K with numbers in a copy of this file.
.subckt mrl_latvbst_1 D GATE Q VDD VSS VDDC
* NQ rises as D falls, or stays at 0 when NQF = 0
BNQ  NQ  VSS  V = NQF * (V(VDD) - V(D))
* X rises by K * NQF * VDD while NQ rises
BX   X   VSS  V = X0 + K * V(NQ)
BQ   Q   VSS  V = V(VDD) - V(NQ)
RN1  N1  VSS  1k
RN2  N2  VSS  1k
RY   Y   VSS  1k
.ends mrl_latvbst_1

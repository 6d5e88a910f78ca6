* ------------------------------------------------------------------------
* latch_stub.spice    behavioural stand-in for a latch cell
* ------------------------------------------------------------------------
* Tests replace CELL, EXTRA, Q1, Q0, I1 and I0 in a copy of this file. EXTRA is SLEEP_B for the
* retention latch and empty for the others.
.subckt CELL D GATE EXTRA Q VDD VSS VDDC
* The stored value is read from D, which the hold bench sets to the opposite rail. Q1 and Q0 are Q
* as a share of VDD, and I1 and I0 the current from VDD to VSS in nA, for stored 1 and stored 0.
BQ   Q   VSS  V = V(VDD) * (Q1 + (Q0 - Q1) * V(D) / V(VDD))
BI   VDD VSS  I = 1e-9 * (I1 + (I0 - I1) * V(D) / V(VDD))
* Inner nets for the bench's guesses and prints
RN1  N1  VSS  1k
RNQ  NQ  VSS  1k
RN2  N2  VSS  1k
RX   X   VSS  1k
RY   Y   VSS  1k
.ends CELL

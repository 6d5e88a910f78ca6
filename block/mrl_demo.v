// ------------------------------------------------------------------------
// mrl_demo.v    two-phase shift register of the latches
// ------------------------------------------------------------------------

module mrl_demo (din, dout, PHI1, PHI2, SLEEP, SLEEP_B);
  // SLEEP has no load in the netlist. pdngen joins it to the gate of every header it inserts.
  input  [3:0] din;
  output [3:0] dout;
  input        PHI1, PHI2, SLEEP, SLEEP_B;

  wire s0_ref, s0_st, s0_vb;
  wire s1_ref, s1_st, s1_vb;
  wire s2_ref, s2_st, s2_vb;
  wire s3_ref, s3_st, s3_vb;

  // Lane 0
  mrl_latref_1   ref_0 (.D(din[0]), .GATE(PHI1), .Q(s0_ref));
  mrl_latst_1    st_0  (.D(s0_ref), .GATE(PHI2), .Q(s0_st));
  mrl_latvbst_1  vb_0  (.D(s0_st),  .GATE(PHI1), .Q(s0_vb));
  mrl_rlatvbst_1 ret_0 (.D(s0_vb),  .GATE(PHI2), .SLEEP_B(SLEEP_B), .Q(dout[0]));

  // Lane 1
  mrl_latref_1   ref_1 (.D(din[1]), .GATE(PHI1), .Q(s1_ref));
  mrl_latst_1    st_1  (.D(s1_ref), .GATE(PHI2), .Q(s1_st));
  mrl_latvbst_1  vb_1  (.D(s1_st),  .GATE(PHI1), .Q(s1_vb));
  mrl_rlatvbst_1 ret_1 (.D(s1_vb),  .GATE(PHI2), .SLEEP_B(SLEEP_B), .Q(dout[1]));

  // Lane 2
  mrl_latref_1   ref_2 (.D(din[2]), .GATE(PHI1), .Q(s2_ref));
  mrl_latst_1    st_2  (.D(s2_ref), .GATE(PHI2), .Q(s2_st));
  mrl_latvbst_1  vb_2  (.D(s2_st),  .GATE(PHI1), .Q(s2_vb));
  mrl_rlatvbst_1 ret_2 (.D(s2_vb),  .GATE(PHI2), .SLEEP_B(SLEEP_B), .Q(dout[2]));

  // Lane 3
  mrl_latref_1   ref_3 (.D(din[3]), .GATE(PHI1), .Q(s3_ref));
  mrl_latst_1    st_3  (.D(s3_ref), .GATE(PHI2), .Q(s3_st));
  mrl_latvbst_1  vb_3  (.D(s3_st),  .GATE(PHI1), .Q(s3_vb));
  mrl_rlatvbst_1 ret_3 (.D(s3_vb),  .GATE(PHI2), .SLEEP_B(SLEEP_B), .Q(dout[3]));
endmodule

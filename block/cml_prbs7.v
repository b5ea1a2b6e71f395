// Routed block cml_prbs7
//
// At this stage of the plan the block is a shift register: the data pair enters
// through cml_term50 and cml_buf_1, runs through seven cml_dff_1, and a cml_latch_1
// retimes the last stage. The latch takes CK_N on its CK pin, so it is transparent
// while CK is low and holds Q over the flip-flops' rising edge. One cml_bias feeds VB.
// Each block port declares its level (L1 or L2) for the project's level check.
// VCC and VEE are joined by the flow, not by this netlist.

module cml_prbs7 (D, D_N, CK, CK_N, Q, Q_N);
  (* level = "L1" *) input D, D_N;
  (* level = "L2" *) input CK, CK_N;
  (* level = "L1" *) output Q, Q_N;

  wire VB;
  wire S0, S0_N, S1, S1_N, S2, S2_N, S3, S3_N, S4, S4_N, S5, S5_N, S6, S6_N, S7, S7_N;

  // Bias
  cml_bias bias (.VB(VB));

  // Input termination and buffer
  cml_term50 term (.P(D), .P_N(D_N), .VB(VB));
  cml_buf_1 buffer (.A(D), .A_N(D_N), .Y(S0), .Y_N(S0_N), .VB(VB));

  // Seven flip-flops in series
  cml_dff_1 stage1 (.D(S0), .D_N(S0_N), .CK(CK), .CK_N(CK_N), .Q(S1), .Q_N(S1_N), .VB(VB));
  cml_dff_1 stage2 (.D(S1), .D_N(S1_N), .CK(CK), .CK_N(CK_N), .Q(S2), .Q_N(S2_N), .VB(VB));
  cml_dff_1 stage3 (.D(S2), .D_N(S2_N), .CK(CK), .CK_N(CK_N), .Q(S3), .Q_N(S3_N), .VB(VB));
  cml_dff_1 stage4 (.D(S3), .D_N(S3_N), .CK(CK), .CK_N(CK_N), .Q(S4), .Q_N(S4_N), .VB(VB));
  cml_dff_1 stage5 (.D(S4), .D_N(S4_N), .CK(CK), .CK_N(CK_N), .Q(S5), .Q_N(S5_N), .VB(VB));
  cml_dff_1 stage6 (.D(S5), .D_N(S5_N), .CK(CK), .CK_N(CK_N), .Q(S6), .Q_N(S6_N), .VB(VB));
  cml_dff_1 stage7 (.D(S6), .D_N(S6_N), .CK(CK), .CK_N(CK_N), .Q(S7), .Q_N(S7_N), .VB(VB));

  // Retiming latch on the inverted clock
  cml_latch_1 retime (.D(S7), .D_N(S7_N), .CK(CK_N), .CK_N(CK), .Q(Q), .Q_N(Q_N), .VB(VB));
endmodule

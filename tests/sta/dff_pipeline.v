// STA_SLACK_MOVES: 1.0   (flip-flop to flip-flop: full-period paths)
// A three-stage pipeline of cml_dff_1 (rising edge of CK_P) with a buffer
// between stages, an inverting stage (the pair crossed into the buffer) and a
// clock buffer: every pair wired as a pair.
module dff_pipeline (A_P, A_N, CK_P, CK_N, Z_P, Z_N, VB, VCC, VSS);
  input  A_P, A_N, CK_P, CK_N;
  output Z_P, Z_N;
  input  VB;
  inout  VCC, VSS;
  wire c_p, c_n, q1_p, q1_n, b1_p, b1_n, q2_p, q2_n, b2_p, b2_n;
  cml_buf_1 u_ck (.A_P(CK_P), .A_N(CK_N), .Z_P(c_p), .Z_N(c_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_dff_1 u_f1 (.D_P(A_P),  .D_N(A_N),  .CK_P(c_p), .CK_N(c_n), .Q_P(q1_p), .Q_N(q1_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_buf_1 u_b1 (.A_P(q1_p), .A_N(q1_n), .Z_P(b1_p), .Z_N(b1_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_dff_1 u_f2 (.D_P(b1_p), .D_N(b1_n), .CK_P(c_p), .CK_N(c_n), .Q_P(q2_p), .Q_N(q2_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  // inverting stage: the pair crossed into the buffer
  cml_buf_1 u_b2 (.A_P(q2_n), .A_N(q2_p), .Z_P(b2_p), .Z_N(b2_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_dff_1 u_f3 (.D_P(b2_p), .D_N(b2_n), .CK_P(c_p), .CK_N(c_n), .Q_P(Z_P), .Q_N(Z_N), .VB(VB), .VCC(VCC), .VSS(VSS));
endmodule

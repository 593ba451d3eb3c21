// pair_audit_block: a small CML block that uses every cell of the library.
// Structural, written by hand (no synthesis). Every logical signal is a
// differential pair <name>_p/<name>_n. VB is the common tail bias of every cell.
//
//   A --input buffer--> a1; B, CK --input emitter followers--> b1, ck1
//   (b1 and ck1 drive only lower-level inputs, which take the follower level:
//   README, level convention)
//   xr = a1 ^ b1 (cml_xor2_1), y = xr & b1 (cml_and2_1)
//   master latch (transparent while CK = 0: clock pins swapped) -> m
//   slave latch  (transparent while CK = 1)                      -> q   (a rising-edge flip-flop)
//   q --output buffer (drive _2)--> q1 --emitter follower (output driver)--> Z
//   mx = b1 ? xr : q (cml_mux2_1; its select S takes the follower level)
//   mx --output buffer--> x1 --emitter follower--> X (the XOR while B = 1, else q)
module pair_audit_block (A_P, A_N, B_P, B_N, CK_P, CK_N, Z_P, Z_N, X_P, X_N, VB, VCC, VSS);
  input  A_P, A_N, B_P, B_N, CK_P, CK_N;
  output Z_P, Z_N, X_P, X_N;
  input  VB;
  inout  VCC, VSS;

  wire a1_p, a1_n, b1_p, b1_n, ck1_p, ck1_n;
  wire xr_p, xr_n, y_p, y_n, m_p, m_n, q_p, q_n, q1_p, q1_n, mx_p, mx_n, x1_p, x1_n;

  cml_buf_1    u_ina  (.A_P(A_P),  .A_N(A_N),  .Z_P(a1_p),  .Z_N(a1_n),  .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_ef_1     u_inb  (.A_P(B_P),  .A_N(B_N),  .Z_P(b1_p),  .Z_N(b1_n),  .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_ef_1     u_inck (.A_P(CK_P), .A_N(CK_N), .Z_P(ck1_p), .Z_N(ck1_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_xor2_1   u_xor  (.A_P(a1_p), .A_N(a1_n), .B_P(b1_p), .B_N(b1_n), .Z_P(xr_p), .Z_N(xr_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_and2_1   u_and  (.A_P(xr_p),  .A_N(xr_n),  .B_P(b1_p), .B_N(b1_n), .Z_P(y_p), .Z_N(y_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_dlatch_1 u_lm   (.D_P(y_p),  .D_N(y_n),  .CK_P(ck1_n), .CK_N(ck1_p), .Q_P(m_p), .Q_N(m_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_dlatch_1 u_ls   (.D_P(m_p),  .D_N(m_n),  .CK_P(ck1_p), .CK_N(ck1_n), .Q_P(q_p), .Q_N(q_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_buf_2    u_obq  (.A_P(q_p),  .A_N(q_n),  .Z_P(q1_p),  .Z_N(q1_n),  .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_ef_1     u_efq  (.A_P(q1_p), .A_N(q1_n), .Z_P(Z_P),   .Z_N(Z_N),   .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_mux2_1   u_mux  (.A_P(q_p),  .A_N(q_n),  .B_P(xr_p), .B_N(xr_n), .S_P(b1_p), .S_N(b1_n), .Z_P(mx_p), .Z_N(mx_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_buf_1    u_obx  (.A_P(mx_p),  .A_N(mx_n),  .Z_P(x1_p),  .Z_N(x1_n),  .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_ef_1     u_efx  (.A_P(x1_p), .A_N(x1_n), .Z_P(X_P),   .Z_N(X_N),   .VB(VB), .VCC(VCC), .VSS(VSS));
endmodule

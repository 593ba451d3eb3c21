// pair_audit_block, first stage: only the cells drawn so far (buffers, emitter
// followers). block.v is the full block; the driver uses this file while the
// other cells have no layout yet.
module pair_audit_block (A_P, A_N, Z_P, Z_N, X_P, X_N, VB, VCC, VSS);
  input  A_P, A_N;
  output Z_P, Z_N, X_P, X_N;
  input  VB;
  inout  VCC, VSS;
  wire a1_p, a1_n, q1_p, q1_n, x1_p, x1_n;
  cml_buf_1    u_ina  (.A_P(A_P),  .A_N(A_N),  .Z_P(a1_p),  .Z_N(a1_n),  .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_buf_1    u_obq  (.A_P(a1_p), .A_N(a1_n), .Z_P(q1_p),  .Z_N(q1_n),  .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_ef_1     u_efq  (.A_P(q1_p), .A_N(q1_n), .Z_P(Z_P),   .Z_N(Z_N),   .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_buf_1    u_obx  (.A_P(a1_n), .A_N(a1_p), .Z_P(x1_p),  .Z_N(x1_n),  .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_ef_1     u_efx  (.A_P(x1_p), .A_N(x1_n), .Z_P(X_P),   .Z_N(X_N),   .VB(VB), .VCC(VCC), .VSS(VSS));
endmodule

// cml_buf_2: single-level SiGe CML buffer, drive _2 (1 mA tail) (IHP SG13G2).
// Logic model: one logical signal per pair (A_N is A_P's complement, a load
// only in the Liberty); Z_P follows A_P, Z_N is its complement.
// VB (tail bias), VCC and VSS are analog/supply ports, as in the Liberty file.
module cml_buf_2 (A_P, A_N, Z_P, Z_N, VB, VCC, VSS);
  input  A_P;
  input  A_N;
  output Z_P;
  output Z_N;
  input  VB;
  inout  VCC;
  inout  VSS;

  assign Z_P = A_P;
  assign Z_N = ~A_P;
endmodule

// cml_and2_1: two-level SiGe CML AND2: Z = A \& B (IHP SG13G2), drive _1.
// A is the upper (series-gated) level, B the lower level; both pins take
// collector-level signals (B is shifted one VBE inside the cell).
// VB (tail bias), VCC and VSS are analog/supply ports, as in the Liberty file.
module cml_and2_1 (A_P, A_N, B_P, B_N, Z_P, Z_N, VB, VCC, VSS);
  input  A_P;
  input  A_N;
  input  B_P;
  input  B_N;
  output Z_P;
  output Z_N;
  input  VB;
  inout  VCC;
  inout  VSS;

  assign Z_P = A_P & B_P;
  assign Z_N = ~(A_P & B_P);
endmodule

// cmos2cml_1: one kit CMOS input (1.2 V levels) to a CML pair (IHP SG13G2).
// Z_P = A, Z_N = !A at CML collector levels. VB: tail bias (from cml_bias_1).
module cmos2cml_1 (A, Z_P, Z_N, VB, VCC, VSS);
  input  A;
  output Z_P;
  output Z_N;
  input  VB;
  inout  VCC;
  inout  VSS;
  assign Z_P = A;
  assign Z_N = ~A;
endmodule

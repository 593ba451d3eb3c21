// cml2cmos_1: a CML pair in, a full-swing 1.2 V CMOS output (IHP SG13G2).
// Z = A (A_P high) at the kit's CMOS levels (0 / VDD). VB: tail bias (cml_bias_1).
module cml2cmos_1 (A_P, A_N, Z, VB, VCC, VDD, VSS);
  input  A_P;
  input  A_N;
  output Z;
  input  VB;
  inout  VCC;
  inout  VDD;
  inout  VSS;
  assign Z = A_P;
endmodule

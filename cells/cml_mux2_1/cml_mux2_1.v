// cml_mux2_1: two-level SiGe CML 2:1 multiplexer (IHP SG13G2), drive _1.
// Z = S ? B : A: S_P high selects B. A and B are the upper level (collector
// level); S is the lower level and takes the emitter-follower level (cml_ef_1).
// One logical signal per pair: the _N inputs are the complements, a load only
// in the Liberty; Z_N is Z_P's complement.
// VB (tail bias), VCC and VSS are analog/supply ports, as in the Liberty file.
module cml_mux2_1 (A_P, A_N, B_P, B_N, S_P, S_N, Z_P, Z_N, VB, VCC, VSS);
  input  A_P;
  input  A_N;
  input  B_P;
  input  B_N;
  input  S_P;
  input  S_N;
  output Z_P;
  output Z_N;
  input  VB;
  inout  VCC;
  inout  VSS;

  assign Z_P = S_P ? B_P : A_P;
  assign Z_N = ~(S_P ? B_P : A_P);
endmodule

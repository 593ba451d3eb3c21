// cml_ef_1: differential emitter follower. Logically a buffer: Z_P = A_P, Z_N = ~A_P (one logical signal per pair).
// Electrically the outputs sit one VBE (about 0.85 V) below the inputs; see spec.yaml.
// VB biases the followers' current sources; VCC/VSS are the supplies.
`timescale 1ps/1fs
module cml_ef_1 (A_P, A_N, Z_P, Z_N, VB, VCC, VSS);
  input  A_P, A_N;
  output Z_P, Z_N;
  input  VB;
  inout  VCC, VSS;
  assign Z_P = A_P;
  assign Z_N = ~A_P;
endmodule

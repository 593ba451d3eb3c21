// cml_dlatch_1: two-level SiGe CML D-latch (IHP SG13G2), drive _1.
// Transparent while CK = 1 (Q follows D), holds Q while CK = 0.
// D is the upper level, CK the lower level; both pins take collector-level
// signals (CK is shifted one VBE inside the cell).
// VB (tail bias), VCC and VSS are analog/supply ports, as in the Liberty file.
`timescale 1ps/1fs
module cml_dlatch_1 (D_P, D_N, CK_P, CK_N, Q_P, Q_N, VB, VCC, VSS);
  input  D_P;
  input  D_N;
  input  CK_P;
  input  CK_N;
  output Q_P;
  output Q_N;
  input  VB;
  inout  VCC;
  inout  VSS;

  reg q;
  initial q = 1'b0;
  always @(*) if (CK_P) q = D_P;
  assign Q_P = q;
  assign Q_N = ~q;
endmodule

// cml_bias_1: tail bias generator of the SiGe CML library (IHP SG13G2).
// VB is an analog output (the tails' base voltage); no logic.
module cml_bias_1 (VB, VCC, VSS);
  output VB;
  inout  VCC;
  inout  VSS;
endmodule

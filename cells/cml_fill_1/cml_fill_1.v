// cml_fill_1: double-height fill cell, 1 site(s). No logic: rails only.
module cml_fill_1 (VCC, VSS);
  inout VCC;
  inout VSS;
endmodule

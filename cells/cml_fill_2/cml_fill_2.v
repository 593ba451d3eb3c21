// cml_fill_2: double-height fill cell, 2 site(s). No logic: rails only.
module cml_fill_2 (VCC, VSS);
  inout VCC;
  inout VSS;
endmodule

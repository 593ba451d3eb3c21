// cml_fill_4: double-height fill cell, 4 site(s). No logic: rails only.
module cml_fill_4 (VCC, VSS);
  inout VCC;
  inout VSS;
endmodule

* cml_fill_4: double-height fill, 4 site(s). Hand schematic: no devices.
* The edge p-taps tie the substrate to VSS; VCC is a pass-through rail.
.SUBCKT cml_fill_4 VCC VSS
.ENDS

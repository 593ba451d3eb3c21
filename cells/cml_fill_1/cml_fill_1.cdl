* cml_fill_1: double-height fill, 1 site(s). Hand schematic: no devices.
* The edge p-taps tie the substrate to VSS; VCC is a pass-through rail.
.SUBCKT cml_fill_1 VCC VSS
.ENDS

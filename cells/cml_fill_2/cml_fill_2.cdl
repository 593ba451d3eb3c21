* cml_fill_2: double-height fill, 2 site(s). Hand schematic: no devices.
* The edge p-taps tie the substrate to VSS; VCC is a pass-through rail.
.SUBCKT cml_fill_2 VCC VSS
.ENDS

# cml_bias_1: tail current over corners and supply

Written by `pair-audit bias` (pair_audit/library/bias.py): the bias cell AS DRAWN (klayout-pex 2.5D extraction of
the cell built from cells/cml_bias_1/layout.py: RA2 nine rsil pieces, RF two rppd pieces, each with its heads)
feeding its rated load, 16 x cml_buf_1 (klayout-pex extractions, inputs static), one DC operating point per model
corner x temperature x VCC. Tail current = the loads' supply current / 16. Held to +-10 % of 0.5 mA by
tests/test_bias.py, which also holds this table to a fresh run (VB within 2 mV, tail within 0.2 %). The hand
schematic (cml_bias_1.cdl, the resistors written as the drawn pieces) gives the same figures
(`pair-audit bias --schematic cells/cml_bias_1/cml_bias_1.cdl`). Until issue 24 the cell drew RA2 as eleven rsil
l 5 and RF as two rppd l 4 while the schematic wrote one l 55 and one l 8: as drawn, +8.8 .. +28.6 % (case c-01).

| hbt | res | temp C | VCC V | VB V | tail mA | dev % | bias cell mA |
|---|---|---|---|---|---|---|---|
| hbt_typ | res_typ | -40 | 3 | 1.632 | 0.5070 | +1.4 | 1.020 |
| hbt_typ | res_typ | -40 | 3.3 | 1.621 | 0.5002 | +0.0 | 1.227 |
| hbt_typ | res_typ | -40 | 3.6 | 1.601 | 0.4884 | -2.3 | 1.439 |
| hbt_typ | res_typ | 25 | 3 | 1.585 | 0.5086 | +1.7 | 1.041 |
| hbt_typ | res_typ | 25 | 3.3 | 1.578 | 0.5048 | +1.0 | 1.244 |
| hbt_typ | res_typ | 25 | 3.6 | 1.563 | 0.4964 | -0.7 | 1.453 |
| hbt_typ | res_typ | 125 | 3 | 1.494 | 0.5010 | +0.2 | 1.078 |
| hbt_typ | res_typ | 125 | 3.3 | 1.493 | 0.5013 | +0.3 | 1.276 |
| hbt_typ | res_typ | 125 | 3.6 | 1.486 | 0.4978 | -0.4 | 1.478 |
| hbt_wcs | res_wcs | -40 | 3 | 1.693 | 0.4964 | -0.7 | 0.898 |
| hbt_wcs | res_wcs | -40 | 3.3 | 1.688 | 0.4948 | -1.0 | 1.084 |
| hbt_wcs | res_wcs | -40 | 3.6 | 1.674 | 0.4871 | -2.6 | 1.275 |
| hbt_wcs | res_wcs | 25 | 3 | 1.640 | 0.4933 | -1.3 | 0.920 |
| hbt_wcs | res_wcs | 25 | 3.3 | 1.640 | 0.4939 | -1.2 | 1.103 |
| hbt_wcs | res_wcs | 25 | 3.6 | 1.631 | 0.4891 | -2.2 | 1.291 |
| hbt_wcs | res_wcs | 125 | 3 | 1.544 | 0.4805 | -3.9 | 0.957 |
| hbt_wcs | res_wcs | 125 | 3.3 | 1.549 | 0.4842 | -3.2 | 1.136 |
| hbt_wcs | res_wcs | 125 | 3.6 | 1.546 | 0.4836 | -3.3 | 1.318 |
| hbt_bcs | res_bcs | -40 | 3 | 1.561 | 0.5104 | +2.1 | 1.174 |
| hbt_bcs | res_bcs | -40 | 3.3 | 1.542 | 0.4975 | -0.5 | 1.406 |
| hbt_bcs | res_bcs | -40 | 3.6 | 1.517 | 0.4806 | -3.9 | 1.642 |
| hbt_bcs | res_bcs | 25 | 3 | 1.522 | 0.5190 | +3.8 | 1.192 |
| hbt_bcs | res_bcs | 25 | 3.3 | 1.508 | 0.5101 | +2.0 | 1.420 |
| hbt_bcs | res_bcs | 25 | 3.6 | 1.488 | 0.4972 | -0.6 | 1.652 |
| hbt_bcs | res_bcs | 125 | 3 | 1.439 | 0.5195 | +3.9 | 1.226 |
| hbt_bcs | res_bcs | 125 | 3.3 | 1.433 | 0.5159 | +3.2 | 1.448 |
| hbt_bcs | res_bcs | 125 | 3.6 | 1.421 | 0.5091 | +1.8 | 1.673 |
tail current 0.4805 .. 0.5195 mA: -3.9 % .. +3.9 % of 0.500 mA (limit +-10 %)

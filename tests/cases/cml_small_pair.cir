* Hand schematic of the small pair drawn in tests/test_cml.py (draw_small_pair):
* two npn13G2 whose emitters share TAIL, bases B1/B2, collectors C1/C2.
.SUBCKT cml_small_pair C1 C2 B1 B2 TAIL
Q1 C1 B1 TAIL sub! npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 C2 B2 TAIL sub! npn13G2 we=0.07u le=0.9u Nx=1 m=1
.ENDS

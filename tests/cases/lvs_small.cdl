* lvs_small: hand schematic of the test layout drawn in tests/test_lvs_ext.py
* (two npn13G2 side by side, one emitter window and two, one ptap1 to VSS).
* Q1 and Q2 share a tail net (Metal2 strap between the emitters).
.SUBCKT lvs_small C1 B1 C2 B2 TAIL VSS
Q1 C1 B1 TAIL sub! npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 C2 B2 TAIL sub! npn13G2 we=0.07u le=0.9u Nx=2 m=1
R1 VSS sub! ptap1 A=0.6084p P=3.12u
.ENDS

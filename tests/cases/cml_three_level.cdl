* CML.headroom: a three-level series-gated stack (XOR3, parity) at the
* library's stated supply (3.0 V slow). Level 1: four pairs on A (collector
* level); level 2: two pairs on B shifted one VBE; level 3: one pair on C
* shifted two VBE (two followers in series; every follower pulled down by an
* rppd RF.., 4.9 kohm); tail Q15 on VB, 0.5 mA, 0.25 V
* degeneration. The tail sits at VCC - 3 VBE - 0.25 V: the stack needs about
* 3.35 V at slow -40 C. Hand netlist written from the circuit.
.SUBCKT cml_xor3_x A_P A_N B_P B_N C_P C_N Z_P Z_N VB VCC VSS
Q1 Z_N A_P N1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Z_P A_N N1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 Z_P A_P N2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 Z_N A_N N2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q5 Z_P A_P N3 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q6 Z_N A_N N3 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q7 Z_N A_P N4 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q8 Z_P A_N N4 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q9 N1 BS_P K1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q10 N2 BS_N K1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q11 N3 BS_P K2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q12 N4 BS_N K2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q13 K1 CS2_P TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q14 K2 CS2_N TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q15 TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE EDEG VSS VSS rppd w=0.5u l=0.69u
RLP VCC Z_P VSS rppd w=0.5u l=0.885u
RLN VCC Z_N VSS rppd w=0.5u l=0.885u
Q16 VCC B_P BS_P VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RF17 BS_P VSS VSS rppd w=0.5u l=9.1u
Q18 VCC B_N BS_N VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RF19 BS_N VSS VSS rppd w=0.5u l=9.1u
Q20 VCC C_P CS1_P VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RF21 CS1_P VSS VSS rppd w=0.5u l=9.1u
Q22 VCC C_N CS1_N VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RF23 CS1_N VSS VSS rppd w=0.5u l=9.1u
Q24 VCC CS1_P CS2_P VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RF25 CS2_P VSS VSS rppd w=0.5u l=9.1u
Q26 VCC CS1_N CS2_N VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RF27 CS2_N VSS VSS rppd w=0.5u l=9.1u
.ENDS

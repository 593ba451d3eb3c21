* CML.headroom: a three-level series-gated stack (XOR3 = cml_xor2_1 with a
* third level) at the library's stated supply (3.0 V slow). Level 1: four pairs
* on A (collector level); level 2: two pairs on B shifted one VBE (followers,
* rhigh pull-downs as cml_xor2_1); level 3: one pair on C shifted two VBE (two
* followers in series); tail Q15 on VB with the smallest sensible degeneration,
* 0.25 V (RE 499 ohm at 0.5 mA; cml_xor2_1 uses 0.92 V). Even so the tail sits
* at VCC - 3 VBE - 0.25 V: about 0.05 V at 3.0 V, -40 C; it needs about 3.26 V.
* Derived by hand from cells/cml_xor2_1/cml_xor2_1.cdl (same devices, same
* spec: tests/cases/cml_three_level.yaml names cells/cml_xor2_1/spec.yaml).
.SUBCKT cml_xor3_x A_P A_N B_P B_N C_P C_N Z_P Z_N VB VCC VSS
Q1 Z_P A_P X1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Z_N A_N X1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 Z_N A_P X2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 Z_P A_N X2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q5 Z_N A_P X3 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q6 Z_P A_N X3 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q7 Z_P A_P X4 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q8 Z_N A_N X4 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q9 X1 BS_P K1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q10 X2 BS_N K1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q11 X3 BS_P K2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q12 X4 BS_N K2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q13 K1 CS2_P TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q14 K2 CS2_N TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q15 TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE EDEG VSS VSS rppd w=0.5u l=0.69u
RLP VCC Z_P VSS rppd w=0.5u l=0.885u
RLN VCC Z_N VSS rppd w=0.5u l=0.885u
Q16 VCC B_P BS_P VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RFBSP BS_P VSS VSS rhigh w=0.5u l=3.4u
Q17 VCC B_N BS_N VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RFBSN BS_N VSS VSS rhigh w=0.5u l=3.4u
Q18 VCC C_P CS1_P VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RFCS1P CS1_P VSS VSS rhigh w=0.5u l=3.4u
Q19 VCC C_N CS1_N VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RFCS1N CS1_N VSS VSS rhigh w=0.5u l=3.4u
Q20 VCC CS1_P CS2_P VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RFCS2P CS2_P VSS VSS rhigh w=0.5u l=3.4u
Q21 VCC CS1_N CS2_N VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RFCS2N CS2_N VSS VSS rhigh w=0.5u l=3.4u
.ENDS

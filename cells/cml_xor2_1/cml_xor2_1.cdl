* cml_xor2_1: two-level CML XOR2, drive _1 (0.5 mA tail): Z = A ^ B.
* IHP SG13G2. Hand-written from the circuit (not extracted). Pin order as the Verilog model.
.SUBCKT cml_xor2_1 A_P A_N B_P B_N Z_P Z_N VB VCC VSS
* upper level (A, straight from a collector). B=1 (X1): Z = !A ; B=0 (X2): Z = A
Q1 Z_P A_P X1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Z_N A_N X1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 Z_N A_P X2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 Z_P A_N X2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q5 X1 B_P TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q6 X2 B_N TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
* tail current source with emitter degeneration (common VB)
Q7 TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE EDEG VSS VSS rppd w=0.5u l=2.57u
* collector loads
RLP VCC Z_P VSS rppd w=0.5u l=0.885u
RLN VCC Z_N VSS rppd w=0.5u l=0.885u
.ENDS

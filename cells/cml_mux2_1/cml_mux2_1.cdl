* cml_mux2_1: two-level CML 2:1 multiplexer, drive _1 (0.5 mA tail): Z = S ? B : A.
* IHP SG13G2. Hand-written from the circuit (not extracted). Pin order as the Verilog model.
.SUBCKT cml_mux2_1 A_P A_N B_P B_N S_P S_N Z_P Z_N VB VCC VSS
* upper level: the A pair on X1 (selected by S_N), the B pair on X2 (selected by S_P)
Q1 Z_N A_P X1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Z_P A_N X1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 Z_N B_P X2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 Z_P B_N X2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
* lower level (select, emitter-follower level from the driver)
Q5 X1 S_N TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q6 X2 S_P TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
* tail current source with emitter degeneration (common VB)
Q7 TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE EDEG VSS VSS rppd w=0.5u l=2.57u
* collector loads
RLP VCC Z_P VSS rppd w=0.5u l=0.885u
RLN VCC Z_N VSS rppd w=0.5u l=0.885u
.ENDS

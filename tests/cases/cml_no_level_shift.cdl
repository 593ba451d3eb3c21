* CML.headroom: the two-level XOR2 of cml_two_level_ok.net with its lower-level
* inputs NOT shifted: the lower pair Q5/Q6 takes B_P/B_N straight from a
* collector-level signal (emitter followers removed). At 3.0 V (slow) it sits
* at VCE ~ 0, at any supply (DESIGN.md 2 measured 0.14 to 0.20 V: saturated).
* Hand netlist written from the circuit.
.SUBCKT cml_xor2_x A_P A_N B_P B_N Z_P Z_N VB VCC VSS
Q1 Z_N A_P M1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Z_P A_N M1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 Z_P A_P M2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 Z_N A_N M2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q5 M1 B_P TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q6 M2 B_N TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q7 TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE EDEG VSS VSS rppd w=0.5u l=0.69u
RLP VCC Z_P VSS rppd w=0.5u l=0.885u
RLN VCC Z_N VSS rppd w=0.5u l=0.885u
.ENDS

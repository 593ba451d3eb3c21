* CML pair with its two HBTs placed rotated (tests/cases/foreign_rotated_pair.py);
* hand-written from the circuit: the devices are ordinary npn13G2 (we 0.07, le 0.9).
.SUBCKT rotated_pair INP INN ZP ZN VB VCC VSS
Q1 ZN INP TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 ZP INN TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RT EDEG VSS VSS rppd w=0.5u l=3.26u
RL1 VCC ZN VSS rppd w=0.5u l=0.885u
RL2 VCC ZP VSS rppd w=0.5u l=0.885u
.ENDS

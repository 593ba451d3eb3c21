* CML pair drawn with parallel HBTs (tests/cases/foreign_parallel.py); hand-written
* from the circuit. Pair sides Q1, Q2: Nx=2, two in parallel (m=2). 1 mA tail:
* Q3A || Q3B on VB with RT (w 1 um, 918 ohm: VB about 1.8 V); loads 300 ohm.
.SUBCKT parallel_tail INP INN ZP ZN VB VCC VSS
Q1 ZN INP TAIL VSS npn13G2 we=0.07u le=0.9u Nx=2 m=2
Q2 ZP INN TAIL VSS npn13G2 we=0.07u le=0.9u Nx=2 m=2
Q3A TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3B TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RT EDEG VSS VSS rppd w=1u l=3.26u
RL1 VCC ZN VSS rppd w=1u l=0.885u
RL2 VCC ZP VSS rppd w=1u l=0.885u
.ENDS

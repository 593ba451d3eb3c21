* Emitter-degenerated CML pair, hand-written from the circuit (tests/cases/foreign_degen_pair.py).
* Q1/Q2: pair, emitters to TAIL through RE1/RE2 (400 ohm each); Q3: tail on VB
* with RT (1835 ohm, 0.5 mA at VB 1.75 V); RL1/RL2: 600 ohm loads.
.SUBCKT degen_pair INP INN ZP ZN VB VCC VSS
Q1 ZN INP E1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 ZP INN E2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE1 E1 TAIL VSS rppd w=0.5u l=0.5u
RE2 E2 TAIL VSS rppd w=0.5u l=0.5u
RT EDEG VSS VSS rppd w=0.5u l=3.26u
RL1 VCC ZN VSS rppd w=0.5u l=0.885u
RL2 VCC ZP VSS rppd w=0.5u l=0.885u
.ENDS

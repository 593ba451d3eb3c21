* The degenerated pair of foreign_degen_pair.cdl as a sub-cell whose substrate is tied
* outside it (tests/cases/foreign_tied_outside.py): substrate terminals on sub!, hand-written.
.SUBCKT degen_pair_sub INP INN ZP ZN VB VCC VSS
Q1 ZN INP E1 sub! npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 ZP INN E2 sub! npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 TAIL VB EDEG sub! npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE1 E1 TAIL sub! rppd w=0.5u l=0.5u
RE2 E2 TAIL sub! rppd w=0.5u l=0.5u
RT EDEG VSS sub! rppd w=0.5u l=3.26u
RL1 VCC ZN sub! rppd w=0.5u l=0.885u
RL2 VCC ZP sub! rppd w=0.5u l=0.885u
.ENDS

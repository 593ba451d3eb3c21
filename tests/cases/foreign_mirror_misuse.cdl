* foreign_mirror_ef.cdl with Q2's base mis-wired to the mirror net VBN (tests/cases/
* foreign_mirror_misuse.py); hand-written. INN is left unconnected.
.SUBCKT mirror_misuse INP INN OUTP OUTN VCC VSS
Q1 ZN INP TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 ZP VBN TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 TAIL VBN E3 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 VBN VBN E4 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q5 VCC ZP OUTP VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q6 VCC ZN OUTN VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q7 OUTP VBN E7 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q8 OUTN VBN E8 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RL1 VCC ZN VSS rppd w=0.5u l=0.885u
RL2 VCC ZP VSS rppd w=0.5u l=0.885u
RREF VCC VBN VSS rppd w=0.5u l=5.5u
R3 E3 VSS VSS rppd w=0.5u l=3.26u
R4 E4 VSS VSS rppd w=0.5u l=3.26u
R7 E7 VSS VSS rppd w=0.5u l=3.26u
R8 E8 VSS VSS rppd w=0.5u l=3.26u
.ENDS

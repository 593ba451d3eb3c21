* CML.headroom: cml_xor2_1's lower pair Q5/Q6 driven at collector level: the
* netlist is the cell's own (its lower inputs take the emitter-follower level
* from their driver, cml_ef_1), and the case's spec override says B comes
* straight from a collector (level 0), as a block that wires a collector output
* to B without the follower would. At 3.0 V (slow) Q5/Q6 sit at VCE ~ 0 at any
* supply: a tail stack with no headroom (DESIGN.md 2 measured 0.14 to 0.20 V,
* saturated). Written by hand from cells/cml_xor2_1/cml_xor2_1.cdl.
.SUBCKT cml_xor2_1 A_P A_N B_P B_N Z_P Z_N VB VCC VSS
Q1 Z_P A_P X1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Z_N A_N X1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 Z_N A_P X2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 Z_P A_N X2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q5 X1 B_P TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q6 X2 B_N TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q7 TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE EDEG VSS VSS rppd w=0.5u l=3.26u
RLP VCC Z_P VSS rppd w=0.5u l=0.885u
RLN VCC Z_N VSS rppd w=0.5u l=0.885u
.ENDS

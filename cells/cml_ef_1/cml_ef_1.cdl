* cml_ef_1: differential emitter follower, drive _1 (0.5 mA per follower), IHP SG13G2.
* Hand-written from the circuit (not extracted). Pin order as the Verilog model.
* Z_P follows A_P and Z_N follows A_N, one VBE (about 0.85 V) lower.
.SUBCKT cml_ef_1 A_P A_N Z_P Z_N VB VCC VSS
* followers: collector at VCC, base at the input, emitter = output
Q1 VCC A_P Z_P VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 VCC A_N Z_N VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
* current sources: base on VB, emitter degenerated to VSS (1.48 kohm); the
* collector resistors RCP/RCN drop 0.64 V so that VCE stays below 1.6 V up to 3.6 V
RCP Z_P CP VSS rppd w=0.5u l=2.17u
RCN Z_N CN VSS rppd w=0.5u l=2.17u
Q3 CP VB EP VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 CN VB EN VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
REP EP VSS VSS rppd w=0.5u l=2.57u
REN EN VSS VSS rppd w=0.5u l=2.57u
.ENDS

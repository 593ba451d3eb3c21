* cml_buf_2: single-level CML buffer, drive _2 (1 mA tail), IHP SG13G2.
* Hand-written from the circuit (not extracted). Pin order as the Verilog model.
.SUBCKT cml_buf_2 A_P A_N Z_P Z_N VB VCC VSS
* differential pair: Q1 collector = Z_N, Q2 collector = Z_P (Z_P follows A_P)
Q1 Z_N A_P TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Z_P A_N TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
* tail current source with emitter degeneration (1 mA)
RC TAIL TC VSS rppd w=1u l=2.8u
Q3 TC VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE EDEG VSS VSS rppd w=1u l=2.57u
* collector loads (300 ohm, 1 um wide for 1 mA)
RLP VCC Z_P VSS rppd w=1u l=0.885u
RLN VCC Z_N VSS rppd w=1u l=0.885u
.ENDS

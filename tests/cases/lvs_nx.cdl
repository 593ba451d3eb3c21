* tests/cases/lvs_nx.cdl: copy of cells/cml_buf_1/cml_buf_1.cdl with one edit: Q2 drawn Nx=1, schematic says Nx=2
* cml_buf_1: single-level CML buffer, drive _1 (0.5 mA tail), IHP SG13G2.
* Hand-written from the circuit (not extracted). Pin order as the Verilog model.
.SUBCKT cml_buf_1 A_P A_N Z_P Z_N VB VCC VSS
* differential pair: Q1 collector = Z_N, Q2 collector = Z_P (Z_P follows A_P)
Q1 Z_N A_P TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Z_P A_N TAIL VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
* tail current source with emitter degeneration; RC drops 0.95 V so that the
* tail's VCE stays below 1.6 V up to VCC = 3.6 V (fast corner)
RC TAIL TC VSS rppd w=0.5u l=2.8u
Q3 TC VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE EDEG VSS VSS rppd w=0.5u l=2.57u
* collector loads
RLP VCC Z_P VSS rppd w=0.5u l=0.885u
RLN VCC Z_N VSS rppd w=0.5u l=0.885u
.ENDS

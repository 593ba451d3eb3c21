* cml_dlatch_1: two-level CML D-latch, drive _1 (0.5 mA tail): transparent while CK = 1.
* IHP SG13G2. Hand-written from the circuit (not extracted). Pin order as the Verilog model.
.SUBCKT cml_dlatch_1 D_P D_N CK_P CK_N Q_P Q_N VB VCC VSS
* upper level: CK=1 (X1) the D pair drives Q; CK=0 (X2) the cross-coupled pair holds Q
Q1 Q_N D_P X1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Q_P D_N X1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 Q_N Q_P X2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 Q_P Q_N X2 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q5 X1 CK_P TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q6 X2 CK_N TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
* tail current source with emitter degeneration (common VB)
Q7 TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE EDEG VSS VSS rppd w=0.5u l=2.57u
* collector loads
RLP VCC Q_P VSS rppd w=0.5u l=0.885u
RLN VCC Q_N VSS rppd w=0.5u l=0.885u
.ENDS

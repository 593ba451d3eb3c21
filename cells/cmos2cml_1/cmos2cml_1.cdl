* cmos2cml_1: one kit CMOS input (1.2 V levels) to a CML pair at our levels, IHP SG13G2.
* Hand-written from the circuit (not extracted). Pin order as the Verilog model.
* MN (3.3 V NMOS, gate on the CMOS input A: no DC input current) pulls X down
* through RD; RS degenerates it. X is compared with VR = VCC x RR2/(RR1+RR2),
* 0.14..0.18 V below VCC, by a CML pair: A low -> X = VCC > VR -> Q1 on, Z_N low;
* A high -> X = VCC - 0.35..1.14 V < VR -> Q2 on, Z_N low (Z = A). The tail is cml_buf_1's
* (Q3 on VB, RE 1.48 k, RC keeping its VCE under 1.6 V).
* RD and RR2 are written as the pieces the layout draws, each piece with its own
* heads (as cml_bias_1, issue 24): RD four rppd w 0.5 l 3.5 in series (7668 ohm at
* res_typ, 25 C), RR2 five l 4.4 (11869 ohm). The kit LVS merges series pieces (l
* summed) before it compares, so one l 14 / one l 22 would match this layout too
* but is 421 / 561 ohm short (tests/test_cell_drc_lvs.py, resistors as drawn).
* VCC - VR and VCC - X above: over the CML.em grid (bench/iface_dc.py).
.SUBCKT cmos2cml_1 A Z_P Z_N VB VCC VSS
MN X A S VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
RS S VSS VSS rppd w=0.5u l=1.65u
RD_1 VCC XD1 VSS rppd w=0.5u l=3.5u
RD_2 XD1 XD2 VSS rppd w=0.5u l=3.5u
RD_3 XD2 XD3 VSS rppd w=0.5u l=3.5u
RD_4 XD3 X VSS rppd w=0.5u l=3.5u
RR1 VCC VR VSS rppd w=0.5u l=0.885u
RR2_1 VR VR1 VSS rppd w=0.5u l=4.4u
RR2_2 VR1 VR2 VSS rppd w=0.5u l=4.4u
RR2_3 VR2 VR3 VSS rppd w=0.5u l=4.4u
RR2_4 VR3 VR4 VSS rppd w=0.5u l=4.4u
RR2_5 VR4 VSS VSS rppd w=0.5u l=4.4u
Q1 Z_P X TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Z_N VR TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RC TAIL TC VSS rppd w=0.5u l=2.4u
Q3 TC VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE EDEG VSS VSS rppd w=0.5u l=2.57u
RLP VCC Z_P VSS rppd w=0.5u l=0.885u
RLN VCC Z_N VSS rppd w=0.5u l=0.885u
.ENDS

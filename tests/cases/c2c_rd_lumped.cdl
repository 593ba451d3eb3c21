* Damaged copy (tests/test_cell_drc_lvs.py::test_lumped_schematic_resistor_caught):
* cells/cmos2cml_1/cmos2cml_1.cdl with RD lumped again into one rppd w 0.5 l 14,
* where the layout draws four l 3.5 in series. The kit LVS merges the drawn pieces
* (l summed) and matches; on the kit's models the drawn RD is 5.8 % higher.
* cmos2cml_1: one kit CMOS input (1.2 V levels) to a CML pair at our levels, IHP SG13G2.
* Hand-written from the circuit (not extracted). Pin order as the Verilog model.
* MN (3.3 V NMOS, gate on the CMOS input A: no DC input current) pulls X down
* through RD; RS degenerates it. X is compared with VR = VCC x RR2/(RR1+RR2),
* 0.14..0.18 V below VCC, by a CML pair: A low -> X = VCC > VR -> Q1 on, Z_N low;
* A high -> X = VCC - 0.35..1.14 V < VR -> Q2 on, Z_N low (Z = A). The tail is cml_buf_1's
* (Q3 on VB, RE 1.48 k, RC keeping its VCE under 1.6 V).
* RR2 as the five pieces the layout draws; RD lumped (the damage).
.SUBCKT cmos2cml_1 A Z_P Z_N VB VCC VSS
MN X A S VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
RS S VSS VSS rppd w=0.5u l=1.65u
RD VCC X VSS rppd w=0.5u l=14u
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

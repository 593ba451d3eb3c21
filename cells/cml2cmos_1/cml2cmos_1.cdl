* cml2cmos_1: a CML pair in, a full-swing 1.2 V CMOS output for the kit's cells, IHP SG13G2.
* Hand-written from the circuit (not extracted). Pin order as the Verilog model.
* Q8/Q9 shift the input one VBE down (pull-downs: two rhigh w=1 in series, as
* in the two-level cells) so that the pair's collectors can sit one PMOS VSG
* below VCC. Q2 (on while A is low) sinks the tail current (0.25 mA: RE 2.95 k
* on the common VB, so that the 40 um PMOS diodes stay at VSG <= 1.13 V) from the diode
* MP1; MP2 mirrors it into RN (4.04 k at res_typ, 25 C): N = 0.96..1.18 V while
* A is low, 0 V while A is high (bench/iface_dc.py). RN is written as the two
* rppd w 0.5 l 3.7 in series the layout draws, each with its own heads (as
* cml_bias_1, issue 24): one l 7.4, which the kit LVS matches too (it merges
* series pieces), is 140 ohm (3.5 %) short. MP0 is Q1's matching diode load.
* The 1.2 V inverter MPO/MNO on VDD turns N into Z = A at the kit's levels.
.SUBCKT cml2cmos_1 A_P A_N Z VB VCC VDD VSS
Q8 VCC A_P AS_P VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q9 VCC A_N AS_N VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RFP1 AS_P FP VSS rhigh w=1u l=4u
RFP2 FP VSS VSS rhigh w=1u l=4u
RFN1 AS_N FN VSS rhigh w=1u l=4u
RFN2 FN VSS VSS rhigh w=1u l=4u
Q1 CQ AS_P TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 G AS_N TAIL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 TAIL VB EDEG VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RE EDEG VSS VSS rppd w=0.5u l=5.41u
MP0 CQ CQ VCC VCC sg13_hv_pmos w=40u l=0.45u ng=16 m=1
MP1 G G VCC VCC sg13_hv_pmos w=40u l=0.45u ng=16 m=1
MP2 N G VCC VCC sg13_hv_pmos w=40u l=0.45u ng=16 m=1
RN_1 N NM VSS rppd w=0.5u l=3.7u
RN_2 NM VSS VSS rppd w=0.5u l=3.7u
MPO Z N VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
MNO Z N VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
.ENDS

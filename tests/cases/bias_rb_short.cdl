* Damaged copy of cells/cml_bias_1/cml_bias_1.cdl for pair-audit bias: RB cut
* from 4.165 to 3.0 um (1150 -> 850 ohm), so VB - VBE = VBE x RA / RB rises and
* the tails run far above +10 % of 0.5 mA.
* cml_bias_1: the library's tail bias, VB from VCC, IHP SG13G2.
* Hand-written from the circuit (not extracted). Pin order as the Verilog model.
* A shunt VBE multiplier: QM holds VT = VBE(QM) x (1 + RA/RB); the tails'
* degeneration voltage VB - VBE(tail) = VBE x RA/RB then tracks:
*  - the resistors: RA = rhigh + rsil, RB and every tail's RE are rppd, so the
*    tail current VBE x RA / (RB x RE) moves with rhigh/rsil over rppd^2, about
*    flat over the kit's res_bcs/res_wcs corners;
*  - temperature: rsil (+3100 ppm/K) and rhigh (-2300 ppm/K) in RA cancel the
*    VBE's -0.9 mV/K;
*  - the supply: RC drops QM's current x RC, which cancels QM's VBE rising
*    with the feed current (VCC - VT) / RF.
* RQ (1.19 kohm) in QM's collector, below the VB tap, keeps QM's VCE under 1.6 V;
* the loop that sets VT does not see it.
* The resistors are written as the pieces the layout draws, each piece with its
* own heads (issue 24): RF is two rppd w 1.5 l 3.47 in series (1264 ohm at typ),
* RA2 nine rsil w 0.5 l 4.95 in series (758 ohm: each piece's heads add about
* 18 ohm, 162 ohm of the nine). The kit LVS merges series pieces (l summed)
* before it compares, so one rsil l 44.55 would match this layout too but is
* 162 ohm short. RA1, RB and RC were re-tuned for the pieces' heads, which do
* not follow the kit's res corners (pair-audit bias over 27 points).
.SUBCKT cml_bias_1 VB VCC VSS
RF1 VCC RFM VSS rppd w=1.5u l=3.47u
RF2 RFM VT VSS rppd w=1.5u l=3.47u
RC VT VB VSS rppd w=1u l=0.665u
RQ VB QC VSS rppd w=1u l=4.3u
QM QC M VSS VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RA1 VT MA VSS rhigh w=4u l=1.015u
RA2_1 MA S1 VSS rsil w=0.5u l=4.95u
RA2_2 S1 S2 VSS rsil w=0.5u l=4.95u
RA2_3 S2 S3 VSS rsil w=0.5u l=4.95u
RA2_4 S3 S4 VSS rsil w=0.5u l=4.95u
RA2_5 S4 S5 VSS rsil w=0.5u l=4.95u
RA2_6 S5 S6 VSS rsil w=0.5u l=4.95u
RA2_7 S6 S7 VSS rsil w=0.5u l=4.95u
RA2_8 S7 S8 VSS rsil w=0.5u l=4.95u
RA2_9 S8 M VSS rsil w=0.5u l=4.95u
RB M VSS VSS rppd w=1u l=3.0u
.ENDS

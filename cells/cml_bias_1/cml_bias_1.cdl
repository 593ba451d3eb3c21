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
* RQ (1.19 kohm) in QM's collector, below the VB tap, keeps QM's VCE under 1.6 V
* (VB reaches 1.71 V at hbt_wcs, -40 C); the loop that sets VT does not see it.
.SUBCKT cml_bias_1 VB VCC VSS
RF VCC VT VSS rppd w=1.5u l=8u
RC VT VB VSS rppd w=1u l=0.5u
RQ VB QC VSS rppd w=1u l=4.3u
QM QC M VSS VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
RA1 VT MA VSS rhigh w=4u l=0.96u
RA2 MA M VSS rsil w=0.5u l=55u
RB M VSS VSS rppd w=1u l=4.1u
.ENDS

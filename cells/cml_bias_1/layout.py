"""cml_bias_1: the library's tail bias, VB from VCC (one per 16 tails).

Circuit (cml_bias_1.cdl is the hand schematic, the resistors in pieces as drawn):
  RF  rppd w 1.5         VCC - VT   drawn as RF1 + RF2, l 3.47 each, in series
  RC  rppd w 1 l 0.665   VT - VB
  RQ  rppd w 1 l 4.3     VB - QC
  QM  npn13G2 Nx=1       C = QC, B = M, E = VSS
  RA1 rhigh w 4 l 1.015  VT - MA
  RA2 rsil w 0.5         MA - M     drawn as 9 pieces of l 4.95 in series
  RB  rppd w 1 l 4.165   M - VSS
Each piece of a resistor has its own heads (contacts and end resistance, about
18 ohm per rsil w 0.5 piece, 47 ohm per rppd w 1.5 piece at typ), which the
kit's LVS does not see: it merges series pieces, l summed, before it compares.
The values were chosen for the pieces as drawn (issue 24: eleven rsil l 5 and
two rppd l 4, written in the schematic as one l 55 and one l 8, set the tails
9..29 % high): pair-audit bias on this cell's klayout-pex extraction feeding 16
extracted cml_buf_1 gives -3.9..+3.9 % of 0.5 mA over the 27 points of the spec.

Floor plan (x from the left), every resistor a vertical column whose body
starts at y = 1.3 (lower heads at 0.87..1.23, clear of the edge p-taps):
  | QM | RB | RQ | RC | RA1 (w 4) | RA2: 9 rsil columns | RF1 | RF2 |
QM's ring is tied to both VSS rails by contact rows (as in cml_buf_1); its
emitter goes down on Metal2 to the bottom tie strip.
Routing:
  VSS  RB's lower head down to the bottom rail; QM's emitter as above.
  M    QM's base bar (Metal1) out to the right to RB's column, Via1, Metal2 up
       that column (RB's upper head on it) to a Metal2 track at y 6.45 that runs
       right to the last rsil column's upper head.
  QC   QM's collector bar (Metal1) out to the right to RQ's column, up to RQ's
       upper head.
  VB   RQ's and RC's lower heads on one Metal1 strap; the VB pin is Metal2 on
       a Via1 in the strap (spec: pin layer Metal2, clear of the rails).
  VT   RC's upper head and RA1's upper head on Metal1; Via1 on RA1's head, a
       Metal2 track at y 2.6 right to RF2's column, up to RF2's upper head.
  MA   RA1's lower head strapped to the first rsil column's lower head.
  VCC  RF1's upper head, Via1/Via2 stack, Metal3 spur down to the VCC rail;
       RF1's and RF2's lower heads strapped (the middle node).
"""
from pair_audit.library import draw as d
from pair_audit.library.draw import (  # the HBT template
    Y0, C_BAR, B_BAR, E_M2, RING_OUT_X, RING_ACT, PSD_X, TIE_N, TIE_SPAN)

NAME = "cml_bias_1"
SITES = 72

A = 1.3                         # body start of every resistor
GAP = 1.0                       # body-to-body gap between columns of different resistors
RSIL_W, RSIL_L, RSIL_N, RSIL_PITCH = 0.5, 4.95, 9, 0.86
RSIL_STACK = 1                  # rsil pieces per column, stacked (tests/cases/bias_ra2_split.py draws 2)
RSIL_STACK_GAP = 0.88           # body to body in a column: two heads (0.35) + GatPoly space (0.18)
RF_W, RF_L = 1.5, 3.47
RB_L, RQ_L, RC_L = 4.165, 4.3, 0.665
RA1_W, RA1_L = 4.0, 1.015

# head Metal1 (y relative to the body start): rppd and rhigh (lower, upper(l)), rsil
RPPD_LO, RPPD_HI = (-0.43, -0.13), (lambda l: (l + 0.13, l + 0.43))
RHIGH_LO, RHIGH_HI = (-0.41, -0.15), (lambda l: (l + 0.15, l + 0.41))
RSIL_LO, RSIL_HI = (-0.33, -0.07), (lambda l: (l + 0.07, l + 0.33))


def mid(t):
    return (t[0] + t[1]) / 2


def build(layout):
    top = layout.create_cell(NAME)
    W = d.width_for_sites(SITES)
    H = d.CELL_H
    d.frame_all(top, W)

    # --- QM: its ring 1.45 um inside the left edge, as cml_buf_1's first HBT (a
    # kit fill cell's NWell reaches 0.24 um into the cell: npnG2.d.NWell)
    xq = round(1.45 + RING_OUT_X, 3)
    d.npn13g2(top, xq, Y0)
    for yc, yr in ((Y0 + mid(RING_ACT[:2]), 0.0), (Y0 + mid(RING_ACT[2:]), H)):
        for i in range(TIE_N):
            cx = round(xq - TIE_SPAN / 2 + i * 0.48, 3)
            d.rect(top, "Cont", cx, yc - 0.08, cx + 0.16, yc + 0.08)
        d.rect(top, "Metal1", xq - RING_OUT_X, min(yr, yc - 0.13), xq + RING_OUT_X, max(yr, yc + 0.13))
    d.rect(top, "pSD", xq - PSD_X, Y0 + 3.78 - 0.1, xq + PSD_X, H)
    d.rect(top, "pSD", xq - PSD_X, 0, xq + PSD_X, Y0 - 3.33 + 0.1)

    # --- columns
    xb = round(xq + RING_OUT_X + 0.9, 3)          # RB (SalBlock 0.2 from the ring: Sal.d)
    xqr = round(xb + 1.0 + GAP, 3)                # RQ
    xc = round(xqr + 1.0 + GAP, 3)                # RC
    xa1 = round(xc + 1.0 + GAP, 3)                # RA1
    assert RSIL_N % 2 == 1, "RA2's serpentine ends at the top of its last column: an odd number of columns"
    xs = [round(xa1 + RA1_W + GAP + k * RSIL_PITCH, 3) for k in range(RSIL_N)]   # RA2 columns
    xf1 = round(xs[-1] + RSIL_W + GAP, 3)         # RF1
    xf2 = round(xf1 + RF_W + GAP, 3)              # RF2
    assert xf2 + RF_W + 0.18 + 0.4 <= W + 1e-6, f"{NAME}: {SITES} sites too narrow"
    d.rppd(top, xb, A, 1.0, RB_L)
    d.rppd(top, xqr, A, 1.0, RQ_L)
    d.rppd(top, xc, A, 1.0, RC_L)
    d.place_pcell(top, "rhigh", {"w": f"{RA1_W}u", "l": f"{RA1_L}u", "Calculate": "R"}, xa1, A)
    col = RSIL_STACK * RSIL_L + (RSIL_STACK - 1) * RSIL_STACK_GAP     # a column's body span
    for x in xs:
        for j in range(RSIL_STACK):
            y = A + j * (RSIL_L + RSIL_STACK_GAP)
            d.place_pcell(top, "rsil", {"w": f"{RSIL_W}u", "l": f"{RSIL_L}u", "Calculate": "R"}, x, y)
            if j:   # this piece's lower head to the upper head of the one below
                d.rect(top, "Metal1", x + 0.02, y - RSIL_STACK_GAP + RSIL_HI(0)[0], x + RSIL_W - 0.02, y + RSIL_LO[1])
    d.rppd(top, xf1, A, RF_W, RF_L)
    d.rppd(top, xf2, A, RF_W, RF_L)

    def lo(kind, l=None):
        return A + mid({"rppd": RPPD_LO, "rhigh": RHIGH_LO, "rsil": RSIL_LO}[kind])

    def hi(kind, l):
        return A + mid({"rppd": RPPD_HI, "rhigh": RHIGH_HI, "rsil": RSIL_HI}[kind](l))

    def head(x, w, kind, l, upper):
        t = ({"rppd": RPPD_HI, "rhigh": RHIGH_HI, "rsil": RSIL_HI}[kind](l) if upper
             else {"rppd": RPPD_LO, "rhigh": RHIGH_LO, "rsil": RSIL_LO}[kind])
        return (x + 0.02, A + t[0], x + w - 0.02, A + t[1])

    # --- VSS: RB's lower head to the bottom rail; QM's emitter to the tie strip
    h = head(xb, 1.0, "rppd", RB_L, False)
    d.rect(top, "Metal1", h[0], d.RAIL_W / 2 - 0.01, h[2], h[3])
    ye = Y0 + mid(RING_ACT[:2])
    d.rect(top, "Metal2", xq + E_M2[0], ye - 0.145, xq + E_M2[0] + 0.4, Y0 + E_M2[1] + 0.1)
    d.via(top, 1, xq + E_M2[0] + 0.2, ye, pad_lo=(0.4, 0.29), pad_hi=(0.4, 0.29))

    # --- M: base bar -> Metal1 right to RB's column -> Via1 -> Metal2 up -> track -> last rsil head
    cb = xb + 0.5
    yb = Y0 + (B_BAR[1] + B_BAR[3]) / 2
    d.rect(top, "Metal1", xq + B_BAR[2] - 0.1, Y0 + B_BAR[1], cb + 0.2, Y0 + B_BAR[3])
    d.via(top, 1, cb, yb, pad_lo=(0.4, 0.24), pad_hi=(0.3, 0.3))
    ym = hi("rsil", col)
    d.rect(top, "Metal2", cb - 0.15, yb - 0.15, cb + 0.15, ym + 0.15)
    d.via(top, 1, cb, hi("rppd", RB_L), pad_lo=(0.96, 0.3), pad_hi=(0.3, 0.3))
    cs = xs[-1] + RSIL_W / 2
    d.rect(top, "Metal2", cb - 0.15, ym - 0.15, cs + 0.15, ym + 0.15)
    d.via(top, 1, cs, ym, pad_lo=(0.46, 0.26), pad_hi=(0.3, 0.3))

    # --- QC: collector bar -> Metal1 right to RQ's column -> up to its upper head
    d.rect(top, "Metal1", xq + C_BAR[2] - 0.1, Y0 + C_BAR[1], xqr + 0.6, Y0 + C_BAR[3])
    h = head(xqr, 1.0, "rppd", RQ_L, True)
    d.rect(top, "Metal1", xqr + 0.3, Y0 + C_BAR[1], xqr + 0.6, h[3])

    # --- VB: RQ's and RC's lower heads strapped; pin Metal2 on a Via1 between them
    h1, h2 = head(xqr, 1.0, "rppd", 0, False), head(xc, 1.0, "rppd", 0, False)
    d.rect(top, "Metal1", h1[0], h1[1], h2[2], h1[3])
    cv = (xqr + 1.0 + xc) / 2
    yv = mid(h1[1::2])
    d.via(top, 1, cv, yv, pad_lo=(0.3, 0.3), pad_hi=(0.3, 0.3))
    d.pin(top, "Metal2", "VB", cv - 0.15, yv - 0.15, cv + 0.15, yv + 0.6)

    # --- VT: RC's upper head and RA1's upper head on Metal1; Metal2 track to RF2's upper head
    hc, ha = head(xc, 1.0, "rppd", RC_L, True), head(xa1, RA1_W, "rhigh", RA1_L, True)
    d.rect(top, "Metal1", hc[0], hc[1], hc[2], ha[3])
    d.rect(top, "Metal1", hc[0], ha[1], ha[0] + 0.5, ha[3])
    ct = xa1 + RA1_W / 2
    yt = mid(ha[1::2])
    d.via(top, 1, ct, yt, pad_lo=(0.3, 0.26), pad_hi=(0.3, 0.3))
    cf2 = xf2 + RF_W / 2
    yf = hi("rppd", RF_L)
    d.rect(top, "Metal2", ct - 0.15, yt - 0.15, cf2 + 0.15, yt + 0.15)
    d.rect(top, "Metal2", cf2 - 0.15, yt - 0.15, cf2 + 0.15, yf + 0.15)
    d.via(top, 1, cf2, yf, pad_lo=(0.3, 0.3), pad_hi=(0.3, 0.3))

    # --- MA: RA1's lower head to the first rsil segment's lower head
    h1, h2 = head(xa1, RA1_W, "rhigh", 0, False), head(xs[0], RSIL_W, "rsil", 0, False)
    d.rect(top, "Metal1", h1[0], max(h1[1], h2[1]), h2[2], min(h1[3], h2[3]))

    # --- RA2 serpentine: upper heads (1,2), (3,4) ...; lower heads (2,3), (4,5) ...
    for k in range(RSIL_N - 1):
        upper = k % 2 == 0
        a_, b_ = head(xs[k], RSIL_W, "rsil", col, upper), head(xs[k + 1], RSIL_W, "rsil", col, upper)
        d.rect(top, "Metal1", a_[0], a_[1], b_[2], a_[3])

    # --- RF: lower heads strapped; RF1's upper head up to VCC
    h1, h2 = head(xf1, RF_W, "rppd", 0, False), head(xf2, RF_W, "rppd", 0, False)
    d.rect(top, "Metal1", h1[0], h1[1], h2[2], h1[3])
    cf1 = xf1 + RF_W / 2
    d.via_stack(top, cf1, yf, 1, 3)
    d.rect(top, "Metal3", cf1 - 0.19, d.VCC_Y, cf1 + 0.19, yf + 0.19)

    d.cleanup(layout)
    return top

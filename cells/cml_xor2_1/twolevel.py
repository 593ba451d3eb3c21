"""Shared floor plan of the two-level (series-gated) CML cells
cml_xor2_1, cml_and2_1 and cml_dlatch_1: the same 9 HBTs and 6 resistors,
wired per cell (the hand schematics are cells/<name>/<name>.cdl).

Devices (all npn13G2 Nx=1):
  Q1..Q4  upper pairs  (bases: A / D, or the outputs for the latch's hold pair)
  Q5, Q6  lower pair   (bases: the shifted lower input SP/SN, emitters TAIL)
  Q7      tail source  (base VB, emitter EDEG -> RE -> VSS)
  Q8, Q9  emitter followers shifting the lower input one VBE (pull-downs RFP/RFN, rhigh)
  RLP/RLN rppd loads 600 ohm, RE rppd degeneration.

Floor plan (x from the left):
  | colA: RFP | colB: RE under RLN | Q8 Q1 Q2 Q5 Q7 Q6 Q3 Q4 Q9 | colC: RLP | colD: RFN |
HBTs at 5.8 um pitch share their substrate rings; the ring is tied to both
VSS rails by contact rows, one group of contacts per HBT placed relative to
it (as cml_buf_1 does).

Matching (CML.pair compares each pair HBT's window, its device box + 0.5 um,
on the device layers, Cont, Metal1, Via1 and Metal2, after translation):
the six pair HBTs Q1..Q6 carry one terminal template, drawn by pair_template()
relative to the HBT: a Via1 on the collector bar with a Metal2 riser up to
y = RISER_TOP, a Via1 on the base bar with a Metal2 drop down to y = DROP_BOT,
nothing else on Metal1/Metal2 inside the window. Which net a terminal joins
is decided only by Via2 and Metal3 (Via2 on a riser/drop or on the emitter's
own Metal2, Metal3 tracks), which the pair comparison does not look at, so
the pairs are equal whatever the cell's function. Adjacent windows overlap by
0.1 um halfway between HBTs; that band carries nothing but the shared ring
and its tie strap. Nets change sides of the VCC rail only outside the pair
windows: beside Q7 (X1, TAIL, X2), beside Q8/Q9 (the latch's outputs to its
hold pair) and in the resistor columns.

Routing layers: Metal1 = device bars and short extensions of the non-pair
HBTs; Metal2 = the template risers/drops, crossings of the VCC rail and the
resistor columns' verticals; Metal3 = horizontal tracks (below the VCC rail:
the emitter row, X1/X2, two input tracks, SP/SN, EDEG; above it: X1/X2, the
two outputs). VCC (Metal3 rail at mid height) is reached by Metal2 spurs and
Via2 on the rail.
"""
from pair_audit import draw as d

HBT_PITCH = 5.8
Y0 = 3.49                    # HBT origin (as cml_buf_1)
C_BAR = (-0.925, 1.01, 0.925, 1.25)
B_BAR = (-0.975, -1.26, 0.975, -1.02)
E_M2 = (-0.925, -0.785, 0.925, 0.77)
RING_OUT_X = 3.15
RING_ACT = (-3.13, -2.63, 3.08, 3.58)
PSD_X = 3.35
HEAD_LO = (-0.43, -0.13)
TIE_N = 12                   # ring tie contacts per HBT, top and bottom (as cml_buf_1)
TIE_SPAN = (TIE_N - 1) * 0.48 + 0.16

W_R = 0.5
L_LOAD = 0.885               # 600 ohm rppd
L_RE = 3.26                  # 1835 ohm rppd: 0.5 mA at VB = 1.75 V
L_RF = 3.4                   # rhigh 9.4 kohm: follower pull-down
A_RES = 0.7                  # lower resistor body start (as cml_buf_1)
B_LOAD = round(A_RES + L_RE + 1.04, 3)   # load body start (lower head: output, upper head: VCC)
A_RF = 1.3                   # rhigh body start (pSD/EXTBlock clear of the edge p-taps)

YC = Y0 + (C_BAR[1] + C_BAR[3]) / 2     # collector bar centre 4.62
YB = Y0 + (B_BAR[1] + B_BAR[3]) / 2     # base bar centre 2.35
YE = 2.96                    # emitter Via2 on the emitter Metal2 (its Metal3 0.26 below the VCC rail: M3.e 0.24)
C_OFF = 1.3                  # non-pair HBTs: collector via offset into a gap
B_OFF = 1.45                 # non-pair HBTs: base via offset into a gap
EBAR_F = (2.75, 3.05)        # follower emitter bars
TRK_W = 0.24                 # Metal3 tracks; a Via2 on a track has the track as its pad (M3.c 0.005)
# Metal3 tracks below the VCC rail (y): the emitter row YE (TAIL and the upper
# pairs' emitters), X (X1 left of Q7, X2 right of it), then the base tracks.
# LOW1/LOW2 carry A_P/A_N (XOR, AND: both Q1 and Q3 / Q2 and Q4 take A) or the
# outputs to the latch's hold pair; S carries SP left of Q7 and SN right of it.
# Pitch 0.45 (0.24 + 0.21, M3.b). Nothing on Metal2/Metal3 comes within 0.43 um
# of a VSS rail's centre: the block's power grid drops its Metal4-Metal1 via
# stacks (0.44 um pads) onto the rails there (FR.grid).
X_TRK = 2.51
TRACKS = {"LOW1": 2.06, "LOW2": 1.61, "S": 1.16, "EDEG": 0.71}
# above the rail: X1/X2 (to the lower pair's collectors) and the outputs
XU_TRK = 5.12
ZTRK = {"P": 5.62, "N": 6.12}
VCC_Y = 3.78
# pair template (relative to the HBT origin in x; absolute y)
T_CX = 0.0                   # collector Via1 / riser x
T_BX = -0.6                  # base Via1 / drop x
T_EX = 0.0                   # emitter Via2 x
RISER_TOP = ZTRK["N"] + 0.145
DROP_BOT = TRACKS["S"] - 0.145
XCROSS = 2.25                # X1 / X2 cross the rail this far left / right of Q7
TCROSS = 1.5                 # TAIL: Q7's collector comes down this far right of Q7
ZCROSS = 1.85                # latch outputs cross the rail this far inside Q8 / Q9
ORDER = ["Q8", "Q1", "Q2", "Q5", "Q7", "Q6", "Q3", "Q4", "Q9"]
PAIR_HBTS = ("Q1", "Q2", "Q3", "Q4", "Q5", "Q6")
XA, XB = 0.63, 2.13          # colA / colB body x


def hbt_x():
    """{"Q8": x, ...}: HBT origins (x, um); y is Y0 for all."""
    x8 = round(XB + W_R + 3.63, 3)
    return {q: round(x8 + i * HBT_PITCH, 3) for i, q in enumerate(ORDER)}


def head_hi(l):
    return (l + 0.13, l + 0.43)


def _m2v(top, x, y1, y2, w=0.3):
    lo, hi = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if hi - lo < 0.5:                       # Metal2 minimum area 0.144 um2
        lo = (lo + hi) / 2 - 0.25
        hi = lo + 0.5
    d.rect(top, "Metal2", x - w / 2, lo, x + w / 2, hi)


def _via1(top, x, y):
    d.via(top, 1, x, y, pad_lo=(0.3, 0.29), pad_hi=(0.3, 0.29))


def _via2(top, x, y):
    d.via(top, 2, x, y, pad_lo=(0.3, 0.29), pad_hi=(0.38, TRK_W))


def _m3h(top, x1, x2, y):
    d.rect(top, "Metal3", min(x1, x2) - 0.19, y - TRK_W / 2, max(x1, x2) + 0.19, y + TRK_W / 2)


def _m3v(top, x, y1, y2):
    d.rect(top, "Metal3", x - 0.19, min(y1, y2) - TRK_W / 2, x + 0.19, max(y1, y2) + TRK_W / 2)


def pair_template(top, x):
    """The terminal template of a pair HBT at x (see the module docstring):
    Via1 on the collector bar + Metal2 riser, Via1 on the base bar + Metal2 drop.
    The Via1 pads are the bars' own height (0.24), as cml_buf_1's tail via."""
    d.via(top, 1, x + T_CX, YC, pad_lo=(0.6, 0.24), pad_hi=(0.3, 0.29))
    d.rect(top, "Metal2", x + T_CX - 0.15, YC - 0.145, x + T_CX + 0.15, RISER_TOP)
    d.via(top, 1, x + T_BX, YB, pad_lo=(0.6, 0.24), pad_hi=(0.3, 0.29))
    d.rect(top, "Metal2", x + T_BX - 0.15, DROP_BOT, x + T_BX + 0.15, YB + 0.145)


def build_twolevel(layout, name, sites, wiring, pins):
    """wiring: {"Q1": ("P"|"N" collector output, base: "UA_P"/"UA_N"/"ZP"/"ZN"), ...Q4}
    pins: names {"A_P","A_N","B_P","B_N","Z_P","Z_N"} mapped to this cell's names."""
    top = layout.create_cell(name)
    W = d.width_for_sites(sites)
    H = d.CELL_H
    d.frame_all(top, W)

    xa, xb = XA, XB
    X = hbt_x()
    xcc = round(X["Q9"] + 3.63, 3)  # colC body x
    xd = round(xcc + 1.5, 3)        # colD body x
    assert xd + W_R + 0.63 <= W + 1e-6, f"{name}: {sites} sites too narrow"
    for q, x in X.items():
        d.npn13g2(top, x, Y0)

    # --- substrate ties on the shared ring: one group of contacts per HBT ---
    ra, rb = X["Q8"] - RING_OUT_X, X["Q9"] + RING_OUT_X
    for yc, yr in ((Y0 + (RING_ACT[0] + RING_ACT[1]) / 2, 0.0),
                   (Y0 + (RING_ACT[2] + RING_ACT[3]) / 2, H)):
        for x in X.values():
            for i in range(TIE_N):
                cx = round(x - TIE_SPAN / 2 + i * 0.48, 3)
                d.rect(top, "Cont", cx, yc - 0.08, cx + 0.16, yc + 0.08)
        d.rect(top, "Metal1", ra, min(yr, yc - 0.13), rb, max(yr, yc + 0.13))
    d.rect(top, "pSD", X["Q8"] - PSD_X, Y0 + 3.78 - 0.1, X["Q9"] + PSD_X, H)
    d.rect(top, "pSD", X["Q8"] - PSD_X, 0, X["Q9"] + PSD_X, Y0 - 3.33 + 0.1)
    d.rect(top, "pSD", xb - 0.18, 0, X["Q8"] - PSD_X + 0.01, H)     # over colB, merged with the HBTs'

    # --- resistors ---
    # colA: RFP (rhigh) alone at mid height (its pSD/nSD/EXTBlock clear of the
    # edge p-taps); colB: RE under RLN (merged pSD, as cml_buf_1);
    # colC: RLP; colD: RFN (rhigh).
    d.place_pcell(top, "rhigh", {"w": f"{W_R}u", "l": f"{L_RF}u", "Calculate": "R"}, xa, A_RF)   # RFP
    d.rppd(top, xb, A_RES, W_R, L_RE)                                                              # RE
    d.rppd(top, xb, B_LOAD, W_R, L_LOAD)                                                           # RLN
    d.rppd(top, xcc, B_LOAD, W_R, L_LOAD)                                                          # RLP
    d.place_pcell(top, "rhigh", {"w": f"{W_R}u", "l": f"{L_RF}u", "Calculate": "R"}, xd, A_RF)   # RFN
    d.rect(top, "pSD", X["Q9"] + PSD_X - 0.01, 0, xcc + W_R + 0.18, H)
    # lower heads of RFP, RE, RFN to the VSS rail
    for x, a in ((xa, A_RF), (xb, A_RES), (xd, A_RF)):
        d.rect(top, "Metal1", x + 0.02, d.RAIL_W / 2 - 0.01, x + W_R - 0.02, a + HEAD_LO[1])
    cA, cB, cC, cD = xa + W_R / 2, xb + W_R / 2, xcc + W_R / 2, xd + W_R / 2
    yh_rf = A_RF + sum(head_hi(L_RF)) / 2       # SP / SN heads
    yh_re = A_RES + sum(head_hi(L_RE)) / 2      # EDEG head
    yz = B_LOAD + sum(HEAD_LO) / 2              # load lower heads: outputs
    yv = B_LOAD + sum(head_hi(L_LOAD)) / 2      # load upper heads: VCC

    # loads: upper heads -> Metal1 into a gap -> Via1 -> Metal2 spur -> Via2 on the VCC rail
    for x, gx in ((xb, xb - 0.5), (xcc, xcc + W_R + 0.5)):
        d.rect(top, "Metal1", min(x + 0.02, gx - 0.15), yv - 0.15, max(x + W_R - 0.02, gx + 0.15), yv + 0.15)
        _via1(top, gx, yv)
        _m2v(top, gx, VCC_Y, yv)
        _via2(top, gx, VCC_Y)
    # load lower heads -> (Metal1 jog) -> Via1/Via2 -> output tracks (Metal3)
    zN = xb + W_R + 0.45                # right of the EDEG drop in colB
    d.rect(top, "Metal1", xb + 0.02, yz - 0.15, zN + 0.15, yz + 0.15)
    d.via_stack(top, zN, yz, 1, 3)
    d.rect(top, "Metal3", zN - 0.19, yz - 0.19, zN + 0.19, ZTRK["N"] + TRK_W / 2)
    d.via_stack(top, cC, yz, 1, 3)
    d.rect(top, "Metal3", cC - 0.19, yz - 0.19, cC + 0.19, ZTRK["P"] + TRK_W / 2)
    zx = {"P": [cC], "N": [zN]}

    # EDEG: RE upper head -> Metal2 down colB -> EDEG track
    _via1(top, cB, yh_re)
    _m2v(top, cB, TRACKS["EDEG"], yh_re)
    _via2(top, cB, TRACKS["EDEG"])
    # SP: RFP head -> Metal2 down colA -> S track; SN: RFN head -> S track
    for x in (cA, cD):
        _via1(top, x, yh_rf)
        _m2v(top, x, TRACKS["S"], yh_rf)
        _via2(top, x, TRACKS["S"])

    # --- emitter followers Q8 (B_P -> SP), Q9 (B_N -> SN) ---
    for q, sgn in (("Q8", -1), ("Q9", 1)):
        x = X[q]
        gx = x + sgn * 1.9                       # follower emitter drop, outer gap
        d.rect(top, "Metal2", min(x, gx) - 0.15, EBAR_F[0], max(x, gx) + 0.15, EBAR_F[1])
        _m2v(top, gx, TRACKS["S"], sum(EBAR_F) / 2)
        _via2(top, gx, TRACKS["S"])
        # collector -> VCC, inner gap
        vx = x - sgn * C_OFF
        d.rect(top, "Metal1", min(x, vx) - 0.15, Y0 + C_BAR[1], max(x, vx) + 0.15, Y0 + C_BAR[3])
        _via1(top, vx, YC)
        _m2v(top, vx, VCC_Y, YC)
        _via2(top, vx, VCC_Y)
    d.pin(top, "Metal1", pins["B_P"], X["Q8"] + B_BAR[0], Y0 + B_BAR[1], X["Q8"] + B_BAR[2], Y0 + B_BAR[3])
    d.pin(top, "Metal1", pins["B_N"], X["Q9"] + B_BAR[0], Y0 + B_BAR[1], X["Q9"] + B_BAR[2], Y0 + B_BAR[3])

    # --- the pair HBTs: one template each; nets chosen by Via2 + Metal3 below ---
    for q in PAIR_HBTS:
        pair_template(top, X[q])

    # --- tail source Q7: emitter down to EDEG; collector (TAIL) down across the rail ---
    x7 = X["Q7"]
    d.rect(top, "Metal2", x7 - 0.25, TRACKS["EDEG"] - 0.145, x7 + 0.25, Y0 + E_M2[1] + 0.1)
    _via2(top, x7, TRACKS["EDEG"])
    _m3h(top, cB, x7, TRACKS["EDEG"])
    xt = x7 + TCROSS
    d.rect(top, "Metal1", x7 - 0.15, Y0 + C_BAR[1], xt + 0.15, Y0 + C_BAR[3])
    _via1(top, xt, YC)
    _m2v(top, xt, YE, YC)
    _via2(top, xt, YE)
    d.pin(top, "Metal1", "VB", x7 - 0.6, Y0 + B_BAR[1], x7 + B_BAR[2], Y0 + B_BAR[3])
    # TAIL: Q5 and Q6 emitters on the emitter row, to the crossing
    for q in ("Q5", "Q6"):
        _via2(top, X[q] + T_EX, YE)
    _m3h(top, X["Q5"] + T_EX, X["Q6"] + T_EX, YE)

    # --- X1 (Q1, Q2 emitters; Q5 collector), X2 (Q3, Q4 emitters; Q6 collector) ---
    for qa, qb, ql, sgn in (("Q1", "Q2", "Q5", -1), ("Q4", "Q3", "Q6", 1)):
        xe_a, xe_b = X[qa] + T_EX, X[qb] + T_EX
        _via2(top, xe_a, YE)
        _via2(top, xe_b, YE)
        _m3h(top, xe_a, xe_b, YE)                    # emitter row between the two
        _m3v(top, xe_b, X_TRK, YE)                   # down to the X track at the inner one
        xc = x7 + sgn * XCROSS                       # rail crossing beside Q7
        _m3h(top, xe_b, xc, X_TRK)
        _via2(top, xc, X_TRK)
        _m2v(top, xc, X_TRK, XU_TRK)
        _via2(top, xc, XU_TRK)
        _m3h(top, xc, X[ql] + T_CX, XU_TRK)
        _via2(top, X[ql] + T_CX, XU_TRK)             # the lower HBT's riser

    # --- lower pair bases: SP (Q5) / SN (Q6) on the S track ---
    _via2(top, X["Q5"] + T_BX, TRACKS["S"])
    _m3h(top, cA, X["Q5"] + T_BX, TRACKS["S"])
    _via2(top, X["Q6"] + T_BX, TRACKS["S"])
    _m3h(top, X["Q6"] + T_BX, cD, TRACKS["S"])
    _m3h(top, X["Q8"] - 1.9, X["Q8"] - 1.9, TRACKS["S"])
    _m3h(top, X["Q9"] + 1.9, X["Q9"] + 1.9, TRACKS["S"])

    # --- upper collectors -> output tracks ---
    for q in ("Q1", "Q2", "Q3", "Q4"):
        out = wiring[q][0]
        _via2(top, X[q] + T_CX, ZTRK[out])
        zx[out].append(X[q] + T_CX)
    # --- upper bases: input tracks (two bases on one net) or, for the latch's
    # hold pair, the outputs brought below the rail beside Q8 (N) / Q9 (P) ---
    low = {}
    for q in ("Q1", "Q2", "Q3", "Q4"):
        net = wiring[q][1]
        low.setdefault(net, []).append(X[q] + T_BX)
    free = ["LOW1", "LOW2"]
    for net, xx in sorted(low.items()):
        if net.startswith("UA") and len(xx) < 2:
            continue                        # one base only: its pin is the bar itself
        trk = TRACKS[free.pop(0)]
        if not net.startswith("UA"):        # ZP / ZN: cross the rail outside the pair windows
            out = net[1]
            xc = X["Q9"] - ZCROSS if out == "P" else X["Q8"] + ZCROSS
            _via2(top, xc, ZTRK[out])
            _m2v(top, xc, trk, ZTRK[out])
            zx[out].append(xc)
            xx = xx + [xc]
        for x in xx:
            _via2(top, x, trk)
        _m3h(top, min(xx), max(xx), trk)
    for out, xx in zx.items():
        _m3h(top, min(xx), max(xx), ZTRK[out])

    # --- pins: upper inputs on Q1/Q2 base bars, outputs on a collector riser ---
    d.pin(top, "Metal1", pins["A_P"], X["Q1"] + B_BAR[0], Y0 + B_BAR[1], X["Q1"] + B_BAR[2], Y0 + B_BAR[3])
    d.pin(top, "Metal1", pins["A_N"], X["Q2"] + B_BAR[0], Y0 + B_BAR[1], X["Q2"] + B_BAR[2], Y0 + B_BAR[3])
    for out in ("P", "N"):
        q = next(q for q in ("Q1", "Q2", "Q3", "Q4") if wiring[q][0] == out)
        vx = X[q] + T_CX
        d.pin(top, "Metal2", pins["Z_" + out], vx - 0.15, YC - 0.145, vx + 0.15, ZTRK["P"] - 0.2)

    d.cleanup(layout)
    return top

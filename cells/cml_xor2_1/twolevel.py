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
VSS rails by contact rows (as cml_buf_1 does).

Routing layers: Metal1 = device bars and short extensions; Metal2 = verticals
in the gaps between HBTs and along the resistor columns, the emitter-level
bars (X1, X2, follower emitters) and the TAIL bar above the collectors;
Metal3 = horizontal tracks (below the VCC rail: EDEG, A_P, A_N, SP, SN; above
it: the two outputs). VCC (Metal3 rail at mid height) is reached by Metal2
spurs and Via2 on the rail.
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

W_R = 0.5
L_LOAD = 0.885               # 600 ohm rppd
L_RE = 3.26                  # 1835 ohm rppd: 0.5 mA at VB = 1.75 V
L_RF = 3.4                   # rhigh 9.4 kohm: follower pull-down
A_RES = 0.7                  # lower resistor body start (as cml_buf_1)
B_LOAD = round(A_RES + L_RE + 1.04, 3)   # load body start (lower head: output, upper head: VCC)
A_RF = 1.3                   # rhigh body start (pSD/EXTBlock clear of the edge p-taps)

YC = Y0 + (C_BAR[1] + C_BAR[3]) / 2     # collector bar centre 4.62
YB = Y0 + (B_BAR[1] + B_BAR[3]) / 2     # base bar centre 2.35
C_OFF = 1.3                  # collector via offset into a gap
B_OFF = 1.45                 # base via offset into a gap
X_OFF = 2.5                  # X1/X2 vertical offset from the upper HBT it joins
EBAR_X = (3.35, 3.65)        # X1/X2 bar (Metal2) inside the emitter pads
EBAR_F = (2.75, 3.05)        # follower emitter bars
TRK_W = 0.28
TRACKS = {"EDEG": 0.9, "UA_P": 1.4, "UA_N": 1.9, "SP": 2.4, "SN": 2.9}
ZTRK = {"P": 5.5, "N": 6.1}
YTAIL = (4.96, 5.26)
VCC_Y = 3.78


def head_hi(l):
    return (l + 0.13, l + 0.43)


def _m2v(top, x, y1, y2, w=0.3):
    lo, hi = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if hi - lo < 0.5:                       # Metal2 minimum area 0.144 um2
        lo = (lo + hi) / 2 - 0.25
        hi = lo + 0.5
    d.rect(top, "Metal2", x - w / 2, lo, x + w / 2, hi)


def _m1v(top, x, y1, y2, w=0.3):
    d.rect(top, "Metal1", x - w / 2, min(y1, y2) - 0.145, x + w / 2, max(y1, y2) + 0.145)


def _via1(top, x, y):
    d.via(top, 1, x, y, pad_lo=(0.3, 0.29), pad_hi=(0.3, 0.29))


def _via2(top, x, y):
    d.via(top, 2, x, y, pad_lo=(0.3, 0.29), pad_hi=(0.38, 0.29))


def _m3h(top, x1, x2, y):
    d.rect(top, "Metal3", min(x1, x2) - 0.19, y - TRK_W / 2, max(x1, x2) + 0.19, y + TRK_W / 2)


def build_twolevel(layout, name, sites, wiring, pins):
    """wiring: {"Q1": ("P"|"N" collector output, base: "UA_P"/"UA_N"/"ZP"/"ZN"), ...Q4}
    pins: names {"A_P","A_N","B_P","B_N","Z_P","Z_N"} mapped to this cell's names."""
    top = layout.create_cell(name)
    W = d.width_for_sites(sites)
    H = d.CELL_H
    d.frame_all(top, W)

    xa = 0.63                       # colA body x
    xb = 2.13                       # colB body x
    x8 = round(xb + W_R + 3.63, 3)  # first HBT
    xs = [round(x8 + i * HBT_PITCH, 3) for i in range(9)]
    X = dict(zip(["Q8", "Q1", "Q2", "Q5", "Q7", "Q6", "Q3", "Q4", "Q9"], xs))
    xcc = round(X["Q9"] + 3.63, 3)  # colC body x
    xd = round(xcc + 1.5, 3)        # colD body x
    assert xd + W_R + 0.63 <= W + 1e-6, f"{name}: {sites} sites too narrow"
    for q, x in X.items():
        d.npn13g2(top, x, Y0)

    # --- substrate ties on the shared ring (as cml_buf_1) ---
    ra, rb = X["Q8"] - RING_OUT_X, X["Q9"] + RING_OUT_X
    for yc, yr in ((Y0 + (RING_ACT[0] + RING_ACT[1]) / 2, 0.0),
                   (Y0 + (RING_ACT[2] + RING_ACT[3]) / 2, H)):
        n = int((rb - ra - 0.2 - 0.16) / 0.48) + 1
        x0 = (ra + rb) / 2 - ((n - 1) * 0.48 + 0.16) / 2
        for i in range(n):
            d.rect(top, "Cont", x0 + i * 0.48, yc - 0.08, x0 + i * 0.48 + 0.16, yc + 0.08)
        d.rect(top, "Metal1", x0 - 0.05, min(yr, yc - 0.13), x0 + (n - 1) * 0.48 + 0.21, max(yr, yc + 0.13))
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

    # EDEG: RE upper head -> Metal2 down colB -> EDEG track
    _via1(top, cB, yh_re)
    _m2v(top, cB, TRACKS["EDEG"], yh_re)
    _via2(top, cB, TRACKS["EDEG"])
    # SP: RFP head -> Metal2 down colA -> SP track; SN: RFN head -> SN track
    for x in (cA, cD):
        trk = TRACKS["SP"] if x == cA else TRACKS["SN"]
        _via1(top, x, yh_rf)
        _m2v(top, x, trk, yh_rf)
        _via2(top, x, trk)

    # --- emitter followers Q8 (B_P -> SP), Q9 (B_N -> SN) ---
    for q, sgn, trk in (("Q8", -1, "SP"), ("Q9", 1, "SN")):
        x = X[q]
        gx = x + sgn * 1.9                       # follower emitter drop, outer gap
        d.rect(top, "Metal2", min(x, gx) - 0.15, EBAR_F[0], max(x, gx) + 0.15, EBAR_F[1])
        _m2v(top, gx, TRACKS[trk], sum(EBAR_F) / 2)
        _via2(top, gx, TRACKS[trk])
        # collector -> VCC, inner gap
        vx = x - sgn * C_OFF
        d.rect(top, "Metal1", min(x, vx) - 0.15, Y0 + C_BAR[1], max(x, vx) + 0.15, Y0 + C_BAR[3])
        _via1(top, vx, YC)
        _m2v(top, vx, VCC_Y, YC)
        _via2(top, vx, VCC_Y)
    d.pin(top, "Metal1", pins["B_P"], X["Q8"] + B_BAR[0], Y0 + B_BAR[1], X["Q8"] + B_BAR[2], Y0 + B_BAR[3])
    d.pin(top, "Metal1", pins["B_N"], X["Q9"] + B_BAR[0], Y0 + B_BAR[1], X["Q9"] + B_BAR[2], Y0 + B_BAR[3])

    # --- tail source Q7 ---
    x7 = X["Q7"]
    d.rect(top, "Metal2", x7 - 0.25, TRACKS["EDEG"] - 0.145, x7 + 0.25, Y0 + E_M2[1] + 0.1)   # emitter down
    _via2(top, x7, TRACKS["EDEG"])
    _m3h(top, cB, x7, TRACKS["EDEG"])
    d.via(top, 1, x7, YC, pad_lo=(0.6, 0.24), pad_hi=(0.5, 0.29))                               # collector up
    d.rect(top, "Metal2", x7 - 0.25, YC - 0.145, x7 + 0.25, YTAIL[1])
    d.rect(top, "Metal2", X["Q5"] - 0.25, YTAIL[0], X["Q6"] + 0.25, YTAIL[1])
    for q in ("Q5", "Q6"):
        d.rect(top, "Metal2", X[q] - 0.25, Y0 + E_M2[3] - 0.1, X[q] + 0.25, YTAIL[1])
    d.pin(top, "Metal1", "VB", x7 - 0.6, Y0 + B_BAR[1], x7 + B_BAR[2], Y0 + B_BAR[3])

    # --- lower pair: bases from SP (Q5, right gap) / SN (Q6, left gap) ---
    for q, sgn, trk in (("Q5", 1, "SP"), ("Q6", -1, "SN")):
        x = X[q]
        bx = x + sgn * B_OFF
        d.rect(top, "Metal1", min(x, bx) - 0.15, Y0 + B_BAR[1], max(x, bx) + 0.15, Y0 + B_BAR[3])
        _via1(top, bx, YB)
        _m2v(top, bx, TRACKS[trk], YB)
        _via2(top, bx, TRACKS[trk])
    _m3h(top, cA, X["Q5"] + B_OFF, TRACKS["SP"])
    _m3h(top, X["Q6"] - B_OFF, cD, TRACKS["SN"])

    # --- X1 (Q1, Q2 emitters; Q5 collector), X2 (Q3, Q4 emitters; Q6 collector) ---
    for qa, qb, ql, sgn in (("Q1", "Q2", "Q5", 1), ("Q4", "Q3", "Q6", -1)):
        # bar from the outer upper HBT through the inner one into the gap to the lower HBT
        xv = X[qb] + sgn * X_OFF
        d.rect(top, "Metal2", min(X[qa], xv) - 0.15, EBAR_X[0], max(X[qa], xv) + 0.15, EBAR_X[1])
        _m2v(top, xv, sum(EBAR_X) / 2, YC)
        _via1(top, xv, YC)
        d.rect(top, "Metal1", min(X[ql], xv) - 0.15, Y0 + C_BAR[1], max(X[ql], xv) + 0.15, Y0 + C_BAR[3])

    # --- upper collectors -> output tracks ---
    csides = {"Q1": 1, "Q2": 1, "Q3": 1, "Q4": -1}
    zx = {"P": [cC], "N": [zN]}
    for q, sgn in csides.items():
        x = X[q]
        vx = x + sgn * C_OFF
        out = wiring[q][0]
        d.rect(top, "Metal1", min(x, vx) - 0.15, Y0 + C_BAR[1], max(x, vx) + 0.15, Y0 + C_BAR[3])
        _via1(top, vx, YC)
        _m2v(top, vx, YC, ZTRK[out])
        _via2(top, vx, ZTRK[out])
        zx[out].append(vx)
    # --- upper bases ---
    bsides = {"Q1": -1, "Q2": -1, "Q3": -1, "Q4": 1}
    ux = {"UA_P": [], "UA_N": []}
    for q, sgn in bsides.items():
        x = X[q]
        bx = x + sgn * B_OFF
        net = wiring[q][1]
        d.rect(top, "Metal1", min(x, bx) - 0.15, Y0 + B_BAR[1], max(x, bx) + 0.15, Y0 + B_BAR[3])
        if net in ux and sum(1 for w in wiring.values() if w[1] == net) < 2:
            continue                        # one base only: its pin is the bar itself
        if net in ux:                       # down to an input track
            _via1(top, bx, YB)
            _m2v(top, bx, TRACKS[net], YB)
            _via2(top, bx, TRACKS[net])
            ux[net].append(bx)
        else:                               # latch hold pair: up to an output track
            out = net[1]
            ytop = YTAIL[0]
            _m1v(top, bx, YB, ytop)
            _via1(top, bx, ytop)
            _m2v(top, bx, ytop, ZTRK[out])
            _via2(top, bx, ZTRK[out])
            zx[out].append(bx)
    for net, xx in ux.items():
        if len(xx) > 1:
            _m3h(top, min(xx), max(xx), TRACKS[net])
    for out, xx in zx.items():
        _m3h(top, min(xx), max(xx), ZTRK[out])

    # --- pins: upper inputs on Q1/Q2 base bars, outputs on a collector Metal2 drop ---
    d.pin(top, "Metal1", pins["A_P"], X["Q1"] + B_BAR[0], Y0 + B_BAR[1], X["Q1"] + B_BAR[2], Y0 + B_BAR[3])
    d.pin(top, "Metal1", pins["A_N"], X["Q2"] + B_BAR[0], Y0 + B_BAR[1], X["Q2"] + B_BAR[2], Y0 + B_BAR[3])
    for out in ("P", "N"):
        q = next(q for q in ("Q1", "Q2", "Q3", "Q4") if wiring[q][0] == out)
        vx = X[q] + csides[q] * C_OFF
        d.pin(top, "Metal2", pins["Z_" + out], vx - 0.15, YC + 0.3, vx + 0.15, ZTRK[out] - 0.3)

    d.cleanup(layout)
    return top

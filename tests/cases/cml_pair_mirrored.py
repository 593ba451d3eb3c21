"""CML.pair: the pair's second HBT (Q2, base A_N) drawn as the mirror image of Q1.

Everything of the compared layers inside Q2's comparison window (its TRANS
outline plus pair_halo) is replaced by Q1's window mirrored about Q1's vertical
centre line, so Q2 equals Q1 only after a mirror: "mirrored", not "equal".
The cell is flattened first (the window cuts through the PCell). A wire that
crossed the window edge and now meets the mirrored copy at another height is
joined again by a short bar outside the window (outside the compared area)."""
import klayout.db as kdb

from cml_util import LIMITS, npn_at_label, trans_box

CELL = "cml_buf_1"
RULE = "CML.pair"
NAMES = ["Q1", "Q2"]
EXPECT = "mirrored"


def damage(layout, cell):
    qa, qb = npn_at_label(cell, "A_P"), npn_at_label(cell, "A_N")
    ba, bb = trans_box(qa), trans_box(qb)
    h = LIMITS["pair_halo"]
    wa, wb = ba.enlarged(h, h), bb.enlarged(h, h)
    cell.flatten(-1, True)
    dbu = layout.dbu
    tr = kdb.Trans(kdb.Trans.M90, round((ba.center().x + bb.center().x) / dbu),
                   round((bb.center().y - ba.center().y) / dbu))
    # the mirrored copy reaches 10 nm past the window so that wires crossing the
    # window edge stay joined to their outside parts
    ra, rb = kdb.Region(wa.enlarged(0.01, 0.01).to_itype(dbu)), kdb.Region(wb.to_itype(dbu))
    W = wb.to_itype(dbu)
    for name, l, d in LIMITS["pair_layers"]:
        lay = layout.layer(l, d)
        reg = kdb.Region(cell.shapes(lay))
        new = (reg - rb) + (reg & ra).transformed(tr)
        if name in ("Metal1", "Metal2"):
            new += heal(reg, (reg & ra).transformed(tr), W)
        cell.shapes(lay).clear()
        cell.shapes(lay).insert(new.merged())
    # a pin label inside the window that lost its metal moves out of the window,
    # horizontally, onto the part of its wire that stayed
    m1 = kdb.Region(cell.shapes(layout.layer(8, 0)))
    for s in list(cell.shapes(layout.layer(8, 25)).each()):
        t = s.text
        p = kdb.Point(t.x, t.y)
        if W.contains(p) and (m1 & kdb.Region(kdb.Box(p, p).enlarged(1, 1))).is_empty():
            nx = W.right + 50 if t.x > W.center().x else W.left - 50
            s.text = t.moved(nx - t.x, 0)
    return bb


def heal(orig, inside, win, reach=1000, bar=150):
    """A wire that crossed a vertical window edge and now meets the mirrored
    content at another height is joined again by a short bar just outside the
    window (dbu). Returns the bars."""
    bars = kdb.Region()
    big = 10 ** 8
    for x, sgn in ((win.left, -1), (win.right, 1)):
        out_band = kdb.Region(kdb.Box(min(x, x + sgn * 5), win.bottom, max(x, x + sgn * 5), win.top))
        in_band = kdb.Region(kdb.Box(min(x, x - sgn * 5), win.bottom, max(x, x - sgn * 5), win.top))
        outs = [p.bbox() for p in (orig & out_band).each()]
        ins = [p.bbox() for p in (inside & in_band).each()]
        for o in outs:
            if any(i.bottom < o.top and o.bottom < i.top for i in ins):
                continue
            near = [i for i in ins if min(abs(i.bottom - o.top), abs(o.bottom - i.top)) <= reach]
            if not near:
                continue
            i = min(near, key=lambda i: min(abs(i.bottom - o.top), abs(o.bottom - i.top)))
            x1, x2 = sorted((x, x + sgn * bar))
            bars.insert(kdb.Box(x1, min(o.bottom, i.bottom), x2, max(o.top, i.top)))
    return bars

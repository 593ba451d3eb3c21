"""CML.pair: the pair's second HBT (Q2, base A_N) drawn as the mirror image of Q1.

Everything of the compared layers inside Q2's comparison window (its TRANS
outline plus pair_halo) is replaced by Q1's window mirrored about Q1's vertical
centre line, so Q2 equals Q1 only after a mirror: "mirrored", not "equal".
The cell is flattened first (the window cuts through the PCell)."""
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
    ra, rb = kdb.Region(wa.to_itype(dbu)), kdb.Region(wb.to_itype(dbu))
    for _, l, d in LIMITS["pair_layers"]:
        lay = layout.layer(l, d)
        reg = kdb.Region(cell.shapes(lay))
        new = (reg - rb) + (reg & ra).transformed(tr)
        cell.shapes(lay).clear()
        cell.shapes(lay).insert(new.merged())
    return bb

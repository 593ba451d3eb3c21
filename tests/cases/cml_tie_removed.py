"""CML.tie: the tail HBT (Q3, base VB) loses its substrate tie: every contact on p+
tap within tie_distance + 0.5 um of its TRANS outline is removed (ring contacts
and edge-tap contacts alike). Where a removed contact lies in a pair HBT's
compare window (pair_halo), its translated twin in the other pair HBT's window
goes too, so that the pair stays matched. The other HBTs keep contacts within
reach."""
import klayout.db as kdb

from cml_util import LIMITS, flat_region, instances, li, npn_at_label, trans_box

CELL = "cml_buf_1"
RULE = "CML.tie"
NAMES = ["Q3"]


def damage(layout, cell):
    q = npn_at_label(cell, "VB")
    b = trans_box(q)
    reach = b.enlarged(LIMITS["tie_distance"] + 0.5, LIMITS["tie_distance"] + 0.5)
    ptap = (flat_region(cell, "Activ") & flat_region(cell, "pSD")) - flat_region(cell, "TRANS")
    halo = LIMITS["pair_halo"]
    pair = [trans_box(i) for i in instances(cell, "npn13G2") if trans_box(i) != b]
    lay = li(layout, "Cont")
    doomed = set()
    shapes = list(cell.shapes(lay).each())
    for s in shapes:
        c = s.dbbox().center()
        if reach.contains(c) and not (ptap & kdb.Region(s.bbox())).is_empty():
            doomed.add(s.dbbox())
            for p in pair:
                if p.enlarged(halo, halo).contains(c):
                    for q in pair:
                        if q != p:
                            doomed.add(s.dbbox().moved(q.left - p.left, q.bottom - p.bottom))
    n = 0
    for s in shapes:
        if s.dbbox() in doomed:
            s.delete()
            n += 1
    assert n, "no tie contact near the tail HBT to remove"
    return b

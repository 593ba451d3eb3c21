"""CML.tie: the tail HBT (Q3, base VB) loses its substrate tie: every contact on p+
tap within tie_distance + 0.5 um of its TRANS outline is removed (ring contacts
and edge-tap contacts alike). The other HBTs keep contacts within reach."""
import klayout.db as kdb

from cml_util import LIMITS, flat_region, li, npn_at_label, trans_box

CELL = "cml_buf_1"
RULE = "CML.tie"
NAMES = ["Q3"]


def damage(layout, cell):
    q = npn_at_label(cell, "VB")
    b = trans_box(q)
    reach = b.enlarged(LIMITS["tie_distance"] + 0.5, LIMITS["tie_distance"] + 0.5)
    ptap = (flat_region(cell, "Activ") & flat_region(cell, "pSD")) - flat_region(cell, "TRANS")
    lay = li(layout, "Cont")
    n = 0
    for s in list(cell.shapes(lay).each()):
        c = s.dbbox().center()
        if reach.contains(c) and not (ptap & kdb.Region(s.bbox())).is_empty():
            s.delete()
            n += 1
    assert n, "no tie contact near the tail HBT to remove"
    return b

"""FR.edge (issue 29, another layer, cell and edge): cml_dlatch_1's Metal3 track that ends
nearest the right edge, outside the VCC rail band (2.86..3.06 um, ending 0.495 um from the
edge when written), carried on to GAP = 0.05 um short of the right edge: inside the cell,
touching nothing, but closer to the edge than half M3.b. Beside its own mirror image
(R0 | MY, right edges meet) the two ends are 0.10 um apart; beside any cell it may meet a
neighbour's Metal3 at less than the rule. FR.edge must flag the part within the clearance."""
import klayout.db as kdb

from frame_util import RULES, boundary_box, clearance, insert, region

RULE = "FR.edge"
CELL = "cml_dlatch_1"
GAP = 0.05
SPACE = 0.21     # M3.b: the extension keeps it from every other Metal3


def damage(layout, cell):
    assert GAP < clearance("Metal3")
    _, b = boundary_box(cell)
    dbu = layout.dbu
    vcc = RULES["vcc_rail"]
    yc = b.bottom + vcc["centre_y"]
    band = kdb.Region(kdb.DBox(b.left, yc - vcc["width"] / 2, b.right, yc + vcc["width"] / 2).to_itype(dbu))
    m3 = region(cell, "Metal3").merged()
    tracks = [p for p in m3.each() if kdb.Region(p).interacting(band).is_empty()]
    assert tracks, "the undamaged cell has Metal3 outside the VCC rail"
    track = max(tracks, key=lambda p: (p.bbox().right, -p.bbox().bottom))
    x = track.bbox().right
    side = [e for e in track.each_edge() if e.p1.x == x and e.p2.x == x]
    lo, hi = min(min(e.p1.y, e.p2.y) for e in side) * dbu, max(max(e.p1.y, e.p2.y) for e in side) * dbu
    ext = kdb.DBox(x * dbu, lo, b.right - GAP, hi)
    assert ext.width() > 0
    others = m3 - kdb.Region(track)
    assert (others & kdb.Region(ext.enlarged(SPACE, SPACE).to_itype(dbu))).is_empty(), \
        "another Metal3 shape is near the extension"
    insert(cell, "Metal3", ext)
    return kdb.DBox(b.right - clearance("Metal3"), lo, b.right - GAP, hi)

"""FR.vss (rail): a 1 um gap cut in the bottom VSS rail near the right edge."""
import klayout.db as kdb

from frame_util import RULES, boundary_box, layer

RULE = "FR.vss"
CELL = "cml_buf_1"


def damage(layout, cell):
    _, b = boundary_box(cell)
    w = RULES["vss_rail"]["width"]
    y = b.bottom + RULES["vss_rail"]["centres_y"][0]
    gap = kdb.DBox(b.right - 2.0, y - w / 2, b.right - 1.0, y + w / 2)
    m1 = layer(layout, "Metal1")
    for purpose in (0, 2):
        shapes = cell.shapes(layer(layout, "Metal1", purpose))
        r = kdb.Region(shapes)
        if (r & kdb.Region(gap.to_itype(layout.dbu))).is_empty():
            continue
        shapes.clear()
        shapes.insert(r - kdb.Region(gap.to_itype(layout.dbu)))
    # Metal1 from kit PCells (ring contacts) stays; make sure the gap is really open there
    assert (kdb.Region(cell.begin_shapes_rec(m1)) & kdb.Region(gap.to_itype(layout.dbu))).is_empty(), \
        "the gap place must have no Metal1 in sub-cells"
    return gap

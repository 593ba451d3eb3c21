"""FR.edge: a Metal1 shape (no pin) crossing the right edge of the cell, outside the
rail bands: it would short to whatever the right-hand neighbour draws there. The
marker is the part past the edge and within half M1.b of it."""
import klayout.db as kdb

from frame_util import RULES, boundary_box, clearance, insert, is_free

RULE = "FR.edge"
CELL = "cml_buf_1"


def damage(layout, cell):
    _, b = boundary_box(cell)
    band = max(RULES["rail_band"], RULES["vss_rail"]["width"])
    y = b.bottom + band
    while y < b.top - band - 0.5:
        shape = kdb.DBox(b.right - 0.6, y, b.right + 0.3, y + 0.3)
        if is_free(cell, "Metal1", shape, 0.3):
            insert(cell, "Metal1", shape)
            return kdb.DBox(b.right - clearance("Metal1"), shape.bottom, shape.right, shape.top)
        y = round(y + 0.1, 3)
    raise AssertionError("no free place on the right edge")

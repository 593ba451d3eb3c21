"""FR.h: the prBoundary drawn 7.2 um tall instead of 7.56 um (everything else unchanged)."""
import klayout.db as kdb

from frame_util import boundary_box

RULE = "FR.h"
CELL = "cml_buf_1"


def damage(layout, cell):
    shape, b = boundary_box(cell)
    shape.dbox = kdb.DBox(b.left, b.bottom, b.right, b.bottom + 7.2)
    return kdb.DBox(b.left, b.bottom + 7.2, b.right, b.top)

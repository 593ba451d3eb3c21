"""FR.h (origin): the whole cell drawn 1.0 um right and 0.5 um up of the origin, so its
lower-left corner is not at (0, 0). Shape and size are right; only FR.h may fire."""
import klayout.db as kdb

from frame_util import boundary_box

RULE = "FR.h"
CELL = "cml_buf_1"
DX, DY = 1.0, 0.5


def damage(layout, cell):
    cell.transform(kdb.DTrans(DX, DY))     # shapes and instances of the top cell
    _, b = boundary_box(cell)
    assert abs(b.left - DX) < 1e-9 and abs(b.bottom - DY) < 1e-9
    g = 0.01
    return kdb.DBox(-g, -g, DX + g, DY + g)

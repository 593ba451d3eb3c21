"""FR.vcc: the VCC rail (and its pin shape) stops 1.0 um short of the right edge,
so it does not reach the next cell's rail."""
import klayout.db as kdb

from frame_util import RULES, boundary_box, layer

RULE = "FR.vcc"
CELL = "cml_buf_1"
CUT = 1.0


def damage(layout, cell):
    _, b = boundary_box(cell)
    r = RULES["vcc_rail"]
    y = b.bottom + r["centre_y"]
    n = 0
    for purpose in (0, 2):
        for s in cell.shapes(layer(layout, r["layer"], purpose)).each():
            d = s.dbox
            if s.is_box() and d.left <= b.left and d.right >= b.right and d.bottom < y < d.top:
                s.dbox = kdb.DBox(d.left, d.bottom, b.right - CUT, d.top)
                n += 1
    assert n, "the undamaged cell draws its VCC rail as one full-width box"
    return kdb.DBox(b.right - CUT, y - r["width"] / 2, b.right, y + r["width"] / 2)

"""FR.w: the cell drawn 0.24 um (half a site) wider: the boundary and every shape that
ran the full width (rails, their pins, edge p-taps) end 0.24 um further right."""
import klayout.db as kdb

from frame_util import boundary_box

RULE = "FR.w"
CELL = "cml_buf_1"


def damage(layout, cell):
    _, b = boundary_box(cell)
    for li in layout.layer_indexes():
        for s in cell.shapes(li).each():
            if s.is_box() and abs(s.dbox.left - b.left) < 1e-6 and abs(s.dbox.right - b.right) < 1e-6:
                d = s.dbox
                s.dbox = kdb.DBox(d.left, d.bottom, d.right + 0.24, d.top)
    return kdb.DBox(b.right, b.bottom, b.right + 0.24, b.top)

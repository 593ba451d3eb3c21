"""FR.vss: the top VSS rail labelled VCC (its Metal1.text label renamed)."""
import klayout.db as kdb

from frame_util import RULES, boundary_box, find_label

RULE = "FR.vss"
CELL = "cml_buf_1"


def damage(layout, cell):
    _, b = boundary_box(cell)
    y = b.bottom + RULES["vss_rail"]["centres_y"][-1]
    w = RULES["vss_rail"]["width"]
    top = [s for s in find_label(cell, "Metal1", "VSS") if abs(s.text_dpos.y - y) <= w / 2]
    assert top, "the undamaged cell labels its top rail VSS"
    for s in top:
        s.text_string = "VCC"
    return kdb.DBox(b.left, y - w / 2, b.right, y + w / 2)

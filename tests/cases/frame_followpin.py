"""FR.vcc (follow-pin): a full-width Metal2 strip at mid-height, as a row follow-pin
would draw it; it shorts the HBTs' Metal2 emitters."""
import klayout.db as kdb

from frame_util import RULES, boundary_box, insert

RULE = "FR.vcc"
CELL = "cml_buf_1"


def damage(layout, cell):
    _, b = boundary_box(cell)
    y = b.bottom + RULES["vcc_rail"]["centre_y"]
    w = RULES["rail_band"]
    strip = kdb.DBox(b.left, y - w / 2, b.right, y + w / 2)
    insert(cell, "Metal2", strip)
    return strip

"""FR.vcc (label): the VCC rail carries a second label, VSS, on Metal3.text."""
import klayout.db as kdb

from frame_util import RULES, boundary_box

RULE = "FR.vcc"
CELL = "cml_buf_1"


def damage(layout, cell):
    _, b = boundary_box(cell)
    r = RULES["vcc_rail"]
    assert r["layer"] == "Metal3"
    y = b.bottom + r["centre_y"]
    x = b.left + 2.0
    cell.shapes(layout.layer(30, 25)).insert(kdb.DText(RULES["power_nets"]["VSS"], kdb.DTrans(x, y)))
    return kdb.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05)

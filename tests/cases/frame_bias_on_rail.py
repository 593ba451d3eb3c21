"""FR.bias: bias drawn on a rail: a Metal1 strap from the VB pin straight down into
the bottom VSS rail."""
import klayout.db as kdb

from frame_util import RULES, boundary_box, find_label, insert, region

RULE = "FR.bias"
CELL = "cml_buf_1"


def damage(layout, cell):
    _, b = boundary_box(cell)
    vb = RULES["bias_net"]
    labels = find_label(cell, "Metal1", vb)
    assert labels, "the undamaged cell has a VB label on Metal1"
    p = labels[0].text_dpos
    # the VB Metal1 under the label: the strap runs from its bottom edge to the rail
    m1 = region(cell, "Metal1").merged()
    pin = [q for q in m1.each() if q.inside(kdb.Point(round(p.x / layout.dbu), round(p.y / layout.dbu)))]
    bottom = pin[0].bbox().bottom * layout.dbu
    strap = kdb.DBox(p.x - 0.15, b.bottom, p.x + 0.15, bottom + 0.01)
    insert(cell, "Metal1", strap)
    return strap

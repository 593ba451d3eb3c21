"""FR.pin: a signal pin drawn past the boundary: the rightmost Metal1 signal pin (its
pin shape, drawing and label) shifted right so that it sticks 0.8 um out of the cell."""
import klayout.db as kdb

from frame_util import RULES, boundary_box, insert, layer

RULE = "FR.pin"
CELL = "cml_buf_1"
OUT = 0.8


def damage(layout, cell):
    _, b = boundary_box(cell)
    skip = set(RULES["power_nets"].values()) | {RULES["bias_net"]}
    texts = [s for s in cell.shapes(layer(layout, "Metal1", 25)).each() if s.text_string not in skip]
    assert texts, "the undamaged cell has Metal1 signal pins"
    lab = max(texts, key=lambda s: s.text_dpos.x)
    pins = [s for s in cell.shapes(layer(layout, "Metal1", 2)).each()
            if s.is_box() and s.dbox.contains(lab.text_dpos)]
    assert pins, f"pin {lab.text_string} has a Metal1.pin box under its label"
    pb = pins[0].dbox
    dx = b.right + OUT - pb.right
    moved = pb.moved(dx, 0)
    pins[0].dbox = moved
    insert(cell, "Metal1", moved)              # the drawing follows the pin
    lab.text_dtrans = kdb.DTrans(lab.text_dpos.x + dx, lab.text_dpos.y)
    return kdb.DBox(b.right, moved.bottom, moved.right, moved.top)

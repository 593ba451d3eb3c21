"""FR.pin (layer): a signal pin drawn on Metal3, which is not a signal pin layer, well
away from the VCC rail."""
import klayout.db as kdb

from frame_util import RULES, boundary_box, insert, is_free

RULE = "FR.pin"
CELL = "cml_buf_1"


def damage(layout, cell):
    assert "Metal3" not in RULES["signal_pin_layers"]
    _, b = boundary_box(cell)
    for x in [b.left + 1.0 + 0.2 * i for i in range(int(b.width() / 0.2) - 10)]:
        pin = kdb.DBox(x, b.bottom + 1.5, x + 0.5, b.bottom + 2.0)
        if is_free(cell, "Metal3", pin, 0.5):
            insert(cell, "Metal3", pin)
            insert(cell, "Metal3", pin, 2)
            t = kdb.DText("B_P", kdb.DTrans(pin.center().x, pin.center().y))
            cell.shapes(layout.layer(30, 25)).insert(t)
            return pin
    raise AssertionError("no free Metal3 place")

"""FR.bias: bias shorted to VCC through a via. VB is taken up to Metal2 (a Via1 on the
VB pin and a Metal2 route to the right, as a router would draw it) and the route's
end, under the Metal3 VCC rail, gets a Via2 it must not have."""
import klayout.db as kdb

from frame_util import RULES, boundary_box, find_label, insert, is_free, region

RULE = "FR.bias"
CELL = "cml_buf_1"
V = 0.19        # via size
E = 0.05        # metal enclosure of the via
HW = 0.15       # half width of the Metal2 route
SPACE = 0.21    # Metal2 space (M2.b)


def damage(layout, cell):
    _, b = boundary_box(cell)
    vcc = RULES["vcc_rail"]
    assert vcc["layer"] == "Metal3", "recipe written for a Metal3 VCC rail"
    yv = b.bottom + vcc["centre_y"]
    p = find_label(cell, "Metal1", RULES["bias_net"])[0].text_dpos
    m1 = region(cell, "Metal1").merged()
    dbu = layout.dbu
    pin = [q for q in m1.each() if q.inside(kdb.Point(round(p.x / dbu), round(p.y / dbu)))][0].bbox()
    pin = kdb.DBox(pin.left * dbu, pin.bottom * dbu, pin.right * dbu, pin.top * dbu)
    # a Via1 inside the VB Metal1, a horizontal Metal2 run to a free column, up to the rail
    for yh in [round(pin.center().y + k * 0.05, 3) for k in range(-4, 5)]:
        if not (pin.bottom + V / 2 + E <= yh <= pin.top - V / 2 - E):
            continue
        x1 = pin.right - V / 2 - E - 0.01
        for i in range(int((b.right - 1.0 - x1) / 0.05)):
            xc = round(x1 + 0.5 + i * 0.05, 3)
            run = kdb.DBox(x1 - HW, yh - HW, xc + HW, yh + HW)
            col = kdb.DBox(xc - HW, yh - HW, xc + HW, yv + HW)
            if is_free(cell, "Metal2", run, SPACE) and is_free(cell, "Metal2", col, SPACE) \
                    and is_free(cell, "Via1", col, 0.3) and is_free(cell, "Via2", col, 0.3):
                insert(cell, "Via1", kdb.DBox(x1 - V / 2, yh - V / 2, x1 + V / 2, yh + V / 2))
                insert(cell, "Metal2", run)
                insert(cell, "Metal2", col)
                via2 = kdb.DBox(xc - V / 2, yv - V / 2, xc + V / 2, yv + V / 2)
                insert(cell, "Via2", via2)
                return via2
    raise AssertionError("no free Metal2 route from the VB pin to the VCC rail")

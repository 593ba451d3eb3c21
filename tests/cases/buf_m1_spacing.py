"""cml_buf_1 with a Metal1 spacing below M1.b (0.18 um): a 0.4 x 0.3 um Metal1
patch 0.12 um above the Z_N pin. The kit DRC must flag M1.b."""
import klayout.db as kdb

CELL = "cml_buf_1"
KIT_EXPECT = {"drc": ["M1.b"]}
GAP = 0.12


def _pin_box(layout, cell, name):
    text_li = layout.find_layer(8, 25)
    pin_li = layout.find_layer(8, 2)
    for s in cell.shapes(text_li).each():
        if s.is_text() and s.text.string == name:
            p = s.text.trans.disp
            for b in cell.shapes(pin_li).each():
                if b.bbox().contains(p):
                    return b.bbox().to_dtype(layout.dbu)
    raise AssertionError(f"no Metal1 pin {name} in {cell.name}")


def damage(layout, cell):
    box = _pin_box(layout, cell, "Z_N")
    cx = box.center().x
    m1 = layout.find_layer(8, 0)
    cell.shapes(m1).insert(kdb.DBox(cx - 0.2, box.top + GAP, cx + 0.2, box.top + GAP + 0.3))

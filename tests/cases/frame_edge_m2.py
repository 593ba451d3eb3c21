"""FR.edge (issue 29): cml_buf_1's EDEG Metal2 bar (the Metal2 polygon nearest the left
edge; 0.53..19.18 um at y 0.95..1.25 when written) carried on to the left boundary by one
rectangle of the bar's height. The cell alone is kit-DRC clean, and so is an abutment
array: where two copies meet with their left edges (MY | R0) the two stubs merge into one
polygon, the degeneration nodes of two buffers shorted, and no spacing rule sees it.
FR.edge must flag it; the kit LVS of the abutment array against one hand schematic per
instance (ARRAY_LVS: tests/test_cell_drc_lvs.py) must not match."""
import klayout.db as kdb

from frame_util import RULES, boundary_box, clearance, insert, region

RULE = "FR.edge"
CELL = "cml_buf_1"
ARRAY_LVS = True
H = 0.3          # the stub's height (the bar's width)
SPACE = 0.21     # M2.b: the stub keeps it from every other Metal2


def damage(layout, cell):
    _, b = boundary_box(cell)
    dbu = layout.dbu
    m2 = region(cell, "Metal2").merged()
    bar = min(m2.each(), key=lambda p: p.bbox().left)
    x = bar.bbox().left
    # the lowest stretch of the polygon's left side
    y0 = min(min(e.p1.y, e.p2.y) for e in bar.each_edge() if e.p1.x == x and e.p2.x == x) * dbu
    stub = kdb.DBox(b.left, y0, x * dbu, y0 + H)
    assert stub.width() > 0, "the bar does not stop short of the left edge"
    assert y0 - b.bottom > RULES["grid_keepout"]["half_height"], "the stub would be FR.grid's"
    others = m2 - kdb.Region(bar)
    assert (others & kdb.Region(stub.enlarged(SPACE, SPACE).to_itype(dbu))).is_empty(), \
        "another Metal2 shape is near the stub"
    insert(cell, "Metal2", stub)
    return kdb.DBox(b.left, y0, b.left + clearance("Metal2"), y0 + H)

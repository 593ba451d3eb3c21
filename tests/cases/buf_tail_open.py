"""cml_buf_1 with the only contact of the tail node removed: the Via1 that
joins Q3's collector (Metal1) to the TAIL net (Metal2). Q3's collector then
floats and LVS must report a mismatch."""
import klayout.db as kdb

CELL = "cml_buf_1"
KIT_EXPECT = {"lvs": "mismatch"}


def damage(layout, cell):
    via1 = layout.find_layer(19, 0)
    bnd = layout.find_layer(189, 4)
    width = kdb.Region(cell.shapes(bnd)).bbox().to_dtype(layout.dbu).width()
    # Q3, the tail source, is the HBT at the cell centre; its collector bar is
    # the only Metal1 of the tail node, and one Via1 joins it to Metal2.
    hits = [s for s in cell.shapes(via1).each()
            if abs(s.bbox().to_dtype(layout.dbu).center().x - width / 2) < 0.01]
    assert len(hits) == 1, f"expected one Via1 on Q3's collector, found {len(hits)}"
    cell.shapes(via1).erase(hits[0])

"""cml_ef_1 with the Via2 of follower Q2's VCC stack removed: Q2's collector
(Metal1 bar, Via1, Metal2 pad) no longer reaches the Metal3 VCC rail, so the
collector floats and the kit LVS must report a mismatch."""
import klayout.db as kdb

CELL = "cml_ef_1"
KIT_EXPECT = {"lvs": "mismatch"}


def damage(layout, cell):
    via2 = layout.find_layer(29, 0)
    bnd = layout.find_layer(189, 4)
    width = kdb.Region(cell.shapes(bnd)).bbox().to_dtype(layout.dbu).width()
    hits = [s for s in cell.shapes(via2).each()
            if s.bbox().to_dtype(layout.dbu).center().x > width / 2]
    assert len(hits) == 1, f"expected one Via2 right of the centre (Q2's VCC stack), found {len(hits)}"
    cell.shapes(via2).erase(hits[0])

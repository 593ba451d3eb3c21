"""cml_and2_1 with Q3's collector left open: the Via2 that joins Q3's collector
drop (Metal2) to the Z_P track (Metal3) is removed, so the B=0 branch no longer
pulls Z_P. The kit LVS must report a mismatch."""
import klayout.db as kdb

CELL = "cml_and2_1"
KIT_EXPECT = {"lvs": "mismatch"}
# twolevel.py: Q3 is the seventh HBT from the left (Q8 Q1 Q2 Q5 Q7 Q6 Q3 ...);
# its collector drop is 1.3 um to its right and meets the Z_P track at y = 5.5.
X_Q3 = 2.13 + 0.5 + 3.63 + 6 * 5.8
XV, YZ = X_Q3 + 1.3, 5.5


def damage(layout, cell):
    via2 = layout.find_layer(29, 0)
    hits = [s for s in cell.shapes(via2).each()
            if s.bbox().to_dtype(layout.dbu).center().distance(kdb.DPoint(XV, YZ)) < 0.01]
    assert len(hits) == 1, f"expected one Via2 on Q3's collector drop, found {len(hits)}"
    cell.shapes(via2).erase(hits[0])

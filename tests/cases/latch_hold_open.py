"""cml_dlatch_1 with its hold loop cut: the Via2 that joins the base riser of
Q3 (the hold pair's HBT whose base is Q_P) to the Q_P track (Metal3) is removed,
so Q3's base floats and the latch cannot hold. The kit LVS must report a
mismatch. (A plain D/CK label swap is reported by the kit LVS only as a pin
mismatch, with the circuits' cross-reference still 'Match'.)"""
import klayout.db as kdb

CELL = "cml_dlatch_1"
KIT_EXPECT = {"lvs": "mismatch"}
# cells/cml_xor2_1/twolevel.py: Q3 is the seventh HBT (Q8 Q1 Q2 Q5 Q7 Q6 Q3 ...),
# first at 2.13 + 0.5 + 3.63, pitch 5.8; its base riser is 1.45 um to its left
# and meets the Q_P track at y = 5.5.
X_Q3 = 2.13 + 0.5 + 3.63 + 6 * 5.8
XV, YZ = X_Q3 - 1.45, 5.5


def damage(layout, cell):
    via2 = layout.find_layer(29, 0)
    hits = [s for s in cell.shapes(via2).each()
            if s.bbox().to_dtype(layout.dbu).center().distance(kdb.DPoint(XV, YZ)) < 0.01]
    assert len(hits) == 1, f"expected one Via2 on Q3's base riser, found {len(hits)}"
    cell.shapes(via2).erase(hits[0])

"""cml_xor2_1 with its inner node X1 cut: the one Via1 that joins the X1 bar
(Metal2, the emitters of Q1/Q2) to the lower HBT Q5's collector (Metal1) is
removed. Q5's collector floats and X1 loses its current source: the kit LVS
must report a mismatch."""
import klayout.db as kdb

CELL = "cml_xor2_1"
KIT_EXPECT = {"lvs": "mismatch"}
# twolevel.py: first HBT (Q8) at 2.13 + 0.5 + 3.63, pitch 5.8; Q2 is the third
# HBT; the X1 drop sits 2.5 um right of Q2, at the collector-bar height 4.62.
X_Q2 = 2.13 + 0.5 + 3.63 + 2 * 5.8
XV, YC = X_Q2 + 2.5, 3.49 + 1.13


def damage(layout, cell):
    via1 = layout.find_layer(19, 0)
    hits = [s for s in cell.shapes(via1).each()
            if s.bbox().to_dtype(layout.dbu).center().distance(kdb.DPoint(XV, YC)) < 0.01]
    assert len(hits) == 1, f"expected one Via1 at the X1 drop, found {len(hits)}"
    cell.shapes(via1).erase(hits[0])

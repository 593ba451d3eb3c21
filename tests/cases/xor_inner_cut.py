"""cml_xor2_1 with its inner node X1 cut: the Via2 that takes X1 (the emitters
of Q1/Q2, on Metal3) onto its Metal2 crossing of the VCC rail beside Q7 is
removed. Q5's collector floats and X1 loses its current source: the kit LVS
must report a mismatch."""
import klayout.db as kdb

from pair_audit.cells import load_generator
from pair_audit.damage import erase_one

CELL = "cml_xor2_1"
KIT_EXPECT = {"lvs": "mismatch"}
TL = load_generator("cml_xor2_1", "twolevel.py")
XV, YV = TL.hbt_x()["Q7"] - TL.XCROSS, TL.X_TRK


def damage(layout, cell):
    erase_one(layout, cell, 29, 0, lambda b: b.center().distance(kdb.DPoint(XV, YV)) < 0.01,
              "Via2 at the X1 crossing")

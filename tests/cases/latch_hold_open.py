"""cml_dlatch_1 with its hold loop cut: the Via2 that joins the base drop of
Q3 (the hold pair's HBT whose base is Q_P) to the Q_P hold track below the VCC
rail (Metal3) is removed, so Q3's base floats and the latch cannot hold. The
kit LVS must report a mismatch. (A plain D/CK label swap is reported by the kit
LVS only as a pin mismatch, with the circuits' cross-reference still 'Match'.)"""
from pair_audit.cells import load_generator
from pair_audit.damage import erase_one

CELL = "cml_dlatch_1"
KIT_EXPECT = {"lvs": "mismatch"}
TL = load_generator("cml_xor2_1", "twolevel.py")
XV = TL.plan(load_generator(CELL, "layout.py").ORDER)["Q3"] + TL.T_BX


def damage(layout, cell):
    erase_one(layout, cell, 29, 0, lambda b: abs(b.center().x - XV) < 0.01, "Via2 on Q3's base drop")

"""Damaged Liberty for the independent Liberty check (issue 27): cml_dlatch_1's hold values
on the wrong side of the closing CK edge (negated: D may change 3.6 ps before the edge
instead of after it)."""
from libind_util import map_table

CELL = "cml_dlatch_1"
CORNER = "typ"
EXPECT = r"D_P hold (rise|fall)_constraint at CK 20 / D 20 ps = .* misses the criterion"


def damage(text):
    for side in ("rise_constraint", "fall_constraint"):
        text = map_table(text, CELL, "D_P", "CK_P", side, lambda v: -v, timing_type="hold_falling")
    return text

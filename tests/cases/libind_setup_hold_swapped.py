"""Damaged Liberty for the independent Liberty check (issue 27): cml_dlatch_1's D_P has
its setup and hold tables exchanged (setup_falling holds the hold values and the other
way round): with D the table's setup (the hold value) + 1.5 ps before the closing CK edge
the latch does not meet the setup criterion."""
from libind_util import replace_in_timing

CELL = "cml_dlatch_1"
CORNER = "typ"
EXPECT = r"D_P setup (rise|fall)_constraint at CK 20 / D 20 ps = .* misses the criterion"


def damage(text):
    text = replace_in_timing(text, CELL, "D_P", "CK_P", "timing_type : setup_falling;", "timing_type : SWAP;",
                             timing_type="setup_falling")
    text = replace_in_timing(text, CELL, "D_P", "CK_P", "timing_type : hold_falling;", "timing_type : setup_falling;",
                             timing_type="hold_falling")
    return replace_in_timing(text, CELL, "D_P", "CK_P", "timing_type : SWAP;", "timing_type : hold_falling;",
                             timing_type="SWAP")

"""Damaged Liberty for the independent Liberty check (issue 27): cml_dff_1's setup and hold
against the falling CK_P edge (setup_falling/hold_falling) where the flip-flop samples at
the rising one."""
from libind_util import replace_in_timing

CELL = "cml_dff_1"
CORNER = "typ"
EXPECT = r"D_P: setup timing_type setup_falling, simulated checking edge: setup_rising"


def damage(text):
    for typ in ("setup", "hold"):
        text = replace_in_timing(text, CELL, "D_P", "CK_P", f"timing_type : {typ}_rising;",
                                 f"timing_type : {typ}_falling;", timing_type=f"{typ}_rising")
    return text

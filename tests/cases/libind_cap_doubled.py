"""Damaged Liberty for the independent Liberty check (issue 27): cml_and2_1's A_P input
capacitance doubled (capacitance, rise_capacitance, fall_capacitance)."""
from libind_util import map_attr

CELL = "cml_and2_1"
CORNER = "typ"
EXPECT = r"pin A_P capacitance "


def damage(text):
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
        text = map_attr(text, CELL, attr, lambda v: 2 * v, pin="A_P")
    return text

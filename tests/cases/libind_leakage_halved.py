"""Damaged Liberty for the independent Liberty check (issue 27): cml_dff_1's leakage (its
static supply current x VCC: two 0.5 mA tails) halved, as if one latch's tail were
counted."""
from libind_util import map_attr

CELL = "cml_dff_1"
CORNER = "typ"
EXPECT = r"cell_leakage_power "


def damage(text):
    text = map_attr(text, CELL, "cell_leakage_power", lambda v: v / 2)
    return map_attr(text, CELL, "value", lambda v: v / 2)

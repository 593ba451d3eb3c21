"""Damaged Liberty for the independent Liberty check (issue 27): cml_and2_1's Z_P from A_P
rise_transition table halved (the issue's measure_comb fault halved the 20-80 % time)."""
from libind_util import map_table

CELL = "cml_and2_1"
CORNER = "typ"
EXPECT = r"Z_P from A_P at 20 ps / 5 fF: rise_transition "


def damage(text):
    return map_table(text, CELL, "Z_P", "A_P", "rise_transition", lambda v: v / 2)

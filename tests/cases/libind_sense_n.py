"""Damaged Liberty for the independent Liberty check (issue 27): cml_and2_1's complement
output Z_N from B_P says positive_unate (Z_N falls when B_P rises: negative_unate)."""
from libind_util import replace_in_timing

CELL = "cml_and2_1"
CORNER = "typ"
EXPECT = r"Z_N from B_P: timing_sense positive_unate, simulated negative_unate"


def damage(text):
    return replace_in_timing(text, CELL, "Z_N", "B_P", "timing_sense : negative_unate;", "timing_sense : positive_unate;")

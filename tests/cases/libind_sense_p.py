"""Damaged Liberty for the independent Liberty check (issue 27): cml_buf_1's Z_P from A_P
says negative_unate (the buffer's Z_P follows A_P: positive_unate)."""
from libind_util import replace_in_timing

CELL = "cml_buf_1"
CORNER = "typ"
EXPECT = r"Z_P from A_P: timing_sense negative_unate, simulated positive_unate"


def damage(text):
    return replace_in_timing(text, CELL, "Z_P", "A_P", "timing_sense : positive_unate;", "timing_sense : negative_unate;")

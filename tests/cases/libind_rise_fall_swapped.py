"""Damaged Liberty for the independent Liberty check (issue 27): cml_and2_1's Z_P from B_P
has its cell_rise and cell_fall tables exchanged (the edge each table belongs to), on the
arc whose two edges differ least among those the issue names: settled rise 11.7 ps,
fall 12.1 ps at typ 20 ps / 5 fF (3.5 %). The check must say the pair is swapped."""
from libind_util import swap_tables

CELL = "cml_and2_1"
CORNER = "typ"
EXPECT = r"Z_P from B_P at 20 ps / 5 fF: cell_rise/cell_fall .* swapped"


def damage(text):
    return swap_tables(text, CELL, "Z_P", "B_P", "cell_rise", "cell_fall")

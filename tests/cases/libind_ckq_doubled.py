"""Damaged Liberty for the independent Liberty check (issue 27): cml_dff_1's Q_P from CK_P
(rising_edge) cell_rise doubled: a factor of 2 on a sequential arc."""
from libind_util import map_table

CELL = "cml_dff_1"
CORNER = "typ"
EXPECT = r"Q_P from CK_P at 20 ps / 5 fF: cell_rise "


def damage(text):
    return map_table(text, CELL, "Q_P", "CK_P", "cell_rise", lambda v: 2 * v, timing_type="rising_edge")

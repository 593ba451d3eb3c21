"""Damaged Liberty for the independent Liberty check: the input of issue 27. Its
characterisation filed, for cml_and2_1 only, a rising output edge under `fall` and a
falling one under `rise`, and halved the 20-80 % transition: here every timing group of
cml_and2_1 (Z_P and Z_N, from A_P and B_P) gets its cell_rise/cell_fall and its
rise_transition/fall_transition exchanged and both transitions halved. The old check
(liberty.check_arc) re-simulated with the same measuring code and passed it."""
from libind_util import map_table, swap_tables

CELL = "cml_and2_1"
CORNER = "typ"
EXPECT = r"Z_P from B_P at 20 ps / 5 fF: (cell_rise|rise_transition) "


def damage(text):
    for pin in ("Z_P", "Z_N"):
        for rel in ("A_P", "B_P"):
            text = swap_tables(text, CELL, pin, rel, "cell_rise", "cell_fall")
            text = swap_tables(text, CELL, pin, rel, "rise_transition", "fall_transition")
            for t in ("rise_transition", "fall_transition"):
                text = map_table(text, CELL, pin, rel, t, lambda v: v / 2)
    return text

"""Damaged Liberty for the independent Liberty check (issue 27): min for max. cml_buf_1's
Z_P from A_P cell_fall (and so Z_N's cell_rise) holds the smaller of the two histories
instead of the larger: the values below are the library's own characterisation of the
fall 150 ps after the rise alone (lib/liberty/pair_audit_typ.lib at e729d18, before issue
25), 4.948 ps at 20 ps / 5 fF where the settled fall takes 5.28 ps (-6 %)."""
from libind_util import set_table

CELL = "cml_buf_1"
CORNER = "typ"
EXPECT = r"Z_P from A_P at 20 ps / 5 fF: cell_fall "
AFTER_ONLY = [[2.867, 3.182, 4.083, 5.511, 9.43], [3.062, 3.411, 4.418, 6.061, 9.341],
              [3.399, 3.805, 4.948, 6.725, 10.192], [3.58, 4.064, 5.433, 7.504, 11.274],
              [3.453, 4.001, 5.587, 8.05, 12.482]]


def damage(text):
    new = set_table(text, CELL, "Z_P", "A_P", "cell_fall", AFTER_ONLY)
    new = set_table(new, CELL, "Z_N", "A_P", "cell_rise", AFTER_ONLY)
    if new == text:
        raise AssertionError("damage: the library already holds the 150-ps history alone (as before issue 25)")
    return new

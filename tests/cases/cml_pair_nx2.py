"""CML.pair: the pair's second HBT (Q2, base A_N) drawn with Nx=2 (two emitters)."""
from cml_util import npn_at_label, replace_pcell, trans_box

CELL = "cml_buf_1"
RULE = "CML.pair"
NAMES = ["Q1", "Q2", "Nx"]


def damage(layout, cell):
    q = npn_at_label(cell, "A_N")
    b = trans_box(q)
    replace_pcell(cell, q, "npn13G2", {"Nx": 2})
    return b

"""DRC test case: one violation that only the kit's extra rules (sg13g2_maximal.drc) flag.

A lone Metal1 square 0.20 x 0.20 um: wide enough for M1.a (0.16 um) but its
area 0.04 um2 is below M1.d (min. Metal1 area 0.09 um2), a rule of the extra
set only.
"""
import klayout.db as kdb

NAME = "drc_extra_only"


def build(layout):
    top = layout.create_cell(NAME)
    m1 = layout.layer(8, 0)  # Metal1.drawing
    um = lambda v: int(round(v / layout.dbu))  # noqa: E731
    top.shapes(m1).insert(kdb.Box(0, 0, um(0.20), um(0.20)))
    return top

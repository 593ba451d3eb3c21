"""DRC test case: one violation that the kit's minimal (precheck) set flags.

Two Metal1 lines 0.16 um wide, 1.0 um long, 0.15 um apart: M1.b (min. Metal1
space 0.18 um) fails once. Nothing else is drawn.
"""
import klayout.db as kdb

NAME = "drc_minimal"


def build(layout):
    top = layout.create_cell(NAME)
    m1 = layout.layer(8, 0)  # Metal1.drawing
    um = lambda v: int(round(v / layout.dbu))  # noqa: E731
    top.shapes(m1).insert(kdb.Box(0, 0, um(1.0), um(0.16)))
    top.shapes(m1).insert(kdb.Box(0, um(0.31), um(1.0), um(0.47)))
    return top

"""DRC test case: one violation that the kit's minimal (precheck) set flags.

Two Metal1 lines 0.16 um wide, 1.0 um long, 0.15 um apart: M1.b (min. Metal1
space 0.18 um) fails once. The pair sits in a child cell placed at (2, 3) um,
so the report must give the marker in the top cell's coordinates:
(2.0, 3.16)-(3.0, 3.31). Nothing else is drawn.
"""
import klayout.db as kdb

NAME = "drc_minimal"


def build(layout):
    top = layout.create_cell(NAME)
    pair = layout.create_cell(NAME + "_pair")
    m1 = layout.layer(8, 0)  # Metal1.drawing
    um = lambda v: int(round(v / layout.dbu))  # noqa: E731
    pair.shapes(m1).insert(kdb.Box(0, 0, um(1.0), um(0.16)))
    pair.shapes(m1).insert(kdb.Box(0, um(0.31), um(1.0), um(0.47)))
    top.insert(kdb.CellInstArray(pair.cell_index(), kdb.Trans(um(2.0), um(3.0))))
    return top

"""DRC test case: a layout that every kit rule set passes (one 1 x 1 um Metal1 plate)."""
import klayout.db as kdb

NAME = "drc_clean"


def build(layout):
    top = layout.create_cell(NAME)
    m1 = layout.layer(8, 0)  # Metal1.drawing
    um = lambda v: int(round(v / layout.dbu))  # noqa: E731
    top.shapes(m1).insert(kdb.Box(0, 0, um(1.0), um(1.0)))
    return top

"""DRC test case: one violation that only the maximal run flags (main deck, not precheck).

A 0.40 um wide Metal1 line and a 0.16 um line run 2.0 um side by side, 0.20 um
apart: that meets M1.b (0.18 um, in the precheck set) but fails M1.e (0.22 um
when one line is wider than 0.3 um over more than 1.0 um), which the precheck
run skips.
"""
import klayout.db as kdb

NAME = "drc_main_only"


def build(layout):
    top = layout.create_cell(NAME)
    m1 = layout.layer(8, 0)  # Metal1.drawing
    um = lambda v: int(round(v / layout.dbu))  # noqa: E731
    top.shapes(m1).insert(kdb.Box(0, 0, um(2.0), um(0.40)))
    top.shapes(m1).insert(kdb.Box(0, um(0.60), um(2.0), um(0.76)))
    return top

"""DRC test case: a cell the kit's DRC flow crashes on.

The layout itself is clean (one Metal1 plate), but its top cell is named with
a single quote. run_drc.py passes the cell name to `klayout -b` through a shell
command line inside single quotes, so the shell call fails and the kit run
dies with a traceback and no result database. The driver must report that
cell as an error (exit 2) and still write the other cells' reports.
"""
import klayout.db as kdb

NAME = "drc_crash'quote"


def build(layout):
    top = layout.create_cell(NAME)
    m1 = layout.layer(8, 0)  # Metal1.drawing
    top.shapes(m1).insert(kdb.Box(0, 0, 1000, 1000))
    return top

"""DRC test case: violations drawn at the edges of neighbouring cells.

Many small top cells in one layout, each with kit DRC violations on its own
boundary, where a library sheet puts them next to other cells:
  - left edge:   a Metal1 line 0.14 um wide (M1.a, min. width 0.16)
  - right edge:  two Metal1 lines 0.15 um apart (M1.b, min. space 0.18)
  - top edge:    an Activ square 0.2 x 0.2 um (Act.d, min. area 0.122 um2)
  - top right:   a child cell (two Metal1 lines 0.15 um apart) placed rotated
                 at the corner, so the markers come from the cell's own hierarchy
  - every 7th cell is clean (a Metal1 rail only).
The batched driver must give every cell exactly the markers a kit run on that
cell alone gives (tests/test_drc_batch.py::test_edge_markers_same_as_alone),
markers within 1 um of the boundary included. bench/drc_batch.py uses the
same generator for its 200 tiny cells.
"""
import random

import klayout.db as kdb

NAME = "drc_edges"


def build_cells(layout, n=6, prefix=NAME):
    """n top cells; -> list of the top cells."""
    um = lambda v: int(round(v / layout.dbu))  # noqa: E731
    m1, act = layout.layer(8, 0), layout.layer(1, 0)
    pair = layout.create_cell(f"{prefix}_pair")            # shared child: M1.b inside
    pair.shapes(m1).insert(kdb.Box(0, 0, um(0.8), um(0.16)))
    pair.shapes(m1).insert(kdb.Box(0, um(0.31), um(0.8), um(0.47)))
    tops = []
    for i in range(n):
        rnd = random.Random(i)
        jit = lambda: round(rnd.uniform(-0.05, 0.05) / 0.005) * 0.005  # noqa: E731  (5 nm grid)
        w = 3.0 + (i % 5) * 0.48
        h = 4.0 + (i % 3) * 0.5
        top = layout.create_cell(f"{prefix}_{i:03d}")
        top.shapes(m1).insert(kdb.Box(0, 0, um(w), um(0.3)))                    # rail along the bottom
        if i % 7 == 6:
            tops.append(top)
            continue
        if i % 3 == 0:                                                       # M1.a at the left edge
            y = 1.0 + jit()
            top.shapes(m1).insert(kdb.Box(0, um(y), um(0.14), um(y + 1.2)))
        if i % 3 == 1:                                                       # M1.b at the right edge
            y = 0.9 + jit()
            top.shapes(m1).insert(kdb.Box(um(w - 0.47), um(y), um(w - 0.31), um(y + 1.5)))
            top.shapes(m1).insert(kdb.Box(um(w - 0.16), um(y), um(w), um(y + 1.5)))
        if i % 3 == 2:                                                       # Act.d at the top edge
            x = 1.0 + jit()
            top.shapes(act).insert(kdb.Box(um(x), um(h - 0.2), um(x + 0.2), um(h)))
        else:
            top.shapes(m1).insert(kdb.Box(um(0.5), um(h - 0.3), um(1.5), um(h)))  # sets the height
        if i % 2 == 0:                                                       # child at the top-right corner
            top.insert(kdb.CellInstArray(pair.cell_index(), kdb.Trans(1, False, um(w), um(h - 0.8))))
        tops.append(top)
    return tops


def build(layout):
    """The first cell alone (the case protocol of the other drc_ recipes)."""
    return build_cells(layout, 1)[0]

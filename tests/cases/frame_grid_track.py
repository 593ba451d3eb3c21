"""FR.grid: a Metal3 track drawn 0.29 um above the bottom VSS rail's centre, as
the two-level cells first had their EDEG track. Alone the cell is DRC clean; in
the block a strap's via stack lands on the rail beside it (0.44 um pads) and the
merged DRC fails M3.b/M3.e. The frame deck must flag it."""
import klayout.db as kdb

from frame_util import boundary_box, insert, is_free

RULE = "FR.grid"
CELL = "cml_buf_1"


def damage(layout, cell):
    _, b = boundary_box(cell)
    y1 = b.bottom + 0.29
    for i in range(int(b.width() / 0.5)):
        x = b.left + 0.5 + i * 0.5
        box = kdb.DBox(x, y1, x + 2.0, y1 + 0.24)
        if box.right < b.right - 0.5 and is_free(cell, "Metal3", box, 0.21):
            insert(cell, "Metal3", box)
            return box
    raise AssertionError("no free place for the Metal3 track")

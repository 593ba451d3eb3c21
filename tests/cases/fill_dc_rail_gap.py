"""cml_fill_4 with a 0.10 um gap cut across its lower VSS Metal1 rail (away
from the VSS strap). The substrate ties still join the two halves through
Activ, so only the geometric continuity check sees it: the DC test must report
a Metal1 gap in the VSS rail."""
import klayout.db as kdb

CELL = "cml_fill_4"
FILL_DC_EXPECT = "VSS rail at y=0.00: Metal1 gap"


def damage(layout, cell):
    m1 = layout.find_layer(8, 0)
    cut = kdb.Region(kdb.DBox(1.00, -0.30, 1.10, 0.30).to_itype(layout.dbu))
    r = kdb.Region(cell.shapes(m1)) - cut
    cell.shapes(m1).clear()
    cell.shapes(m1).insert(r)

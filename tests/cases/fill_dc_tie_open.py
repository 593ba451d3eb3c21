"""cml_fill_2 with the contacts of its upper edge p-tap removed: that edge of
the fill has no tie to VSS. The DC test must report too few tie contacts."""
import klayout.db as kdb

CELL = "cml_fill_2"
FILL_DC_EXPECT = "tie contact(s) on the VSS edge"


def damage(layout, cell):
    cont = layout.find_layer(6, 0)
    hits = [s for s in cell.shapes(cont).each() if s.bbox().to_dtype(layout.dbu).center().y > 7.0]
    assert len(hits) == 2, f"expected two contacts on the upper edge, found {len(hits)}"
    for s in hits:
        cell.shapes(cont).erase(s)

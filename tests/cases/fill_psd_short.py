"""cml_fill_1 with its edge pSD overhang cut back to the logic cells' 0.07 um:
the edge strip pSD is then 0.62 x 0.36 = 0.22 um2, and a one-site fill alone
fails the kit's pSD.k (pSD area >= 0.25 um2). Shows why the fill cells let
their edge pSD overhang by 0.16 um."""
import klayout.db as kdb

CELL = "cml_fill_1"
KIT_EXPECT = {"drc": ["pSD.k"]}


def damage(layout, cell):
    psd = layout.find_layer(14, 0)
    hits = [s for s in cell.shapes(psd).each()
            if abs(s.bbox().to_dtype(layout.dbu).width() - (0.48 + 0.32)) < 1e-6]
    assert len(hits) == 2, f"expected the two 0.16 um overhanging edge pSD shapes, found {len(hits)}"
    for s in hits:
        cell.shapes(psd).erase(s)

"""cml_fill_2: double-height fill cell, 2 site(s) (0.48 um each) x 7.56 um.

No devices. It carries what abutting cells need to continue through a gap in a
DHSite row (DESIGN.md section 1), drawn with the same helpers as the logic cells:
  - VSS Metal1 rails (0.44 um) centred on y = 0 and y = 7.56, full width, with pins;
  - the VCC Metal3 rail centred on y = 3.78, full width, with its pin;
  - the edge p-taps along both VSS edges (Activ + pSD + one contact per site,
    under the rail): these are the substrate ties, so the fill is not a tap cell
    but every fill carries its own ties;
  - a Metal1 strap between the two VSS rails (one per cell, at the first site),
    so that the cell's two VSS rails are one net without the substrate;
  - the prBoundary.
The edge pSD is drawn taller (0.40 um into the cell) than in the logic cells so
that a one-site fill alone meets pSD.k (pSD area >= 0.25 um2).
No tap cell exists or is needed: every cell of the library carries its own
contacted ties (these edge p-taps, and the logic cells tie each HBT ring to VSS).
The kit LVS cannot compare this cell (it purges circuits without devices, so the
extracted netlist is empty); tests/test_fill_dc.py is its DC test instead.
"""
from pair_audit import draw as d

NAME = "cml_fill_2"
SITES = 2
PSD_IN = 0.40        # edge pSD reaches this far into the cell (logic cells: 0.18)
STRAP_W = 0.16       # Metal1 strap between the VSS rails (M1 minimum width)


def build(layout):
    top = layout.create_cell(NAME)
    W = d.width_for_sites(SITES)
    H = d.CELL_H
    d.frame_all(top, W)
    ov = d.frame()["edge_ptap"]["psd_overhang_x"]
    d.rect(top, "pSD", -ov, 0, W + ov, PSD_IN)
    d.rect(top, "pSD", -ov, H - PSD_IN, W + ov, H)
    x0 = d.SITE / 2 - STRAP_W / 2
    d.rect(top, "Metal1", x0, 0, x0 + STRAP_W, H)
    return top

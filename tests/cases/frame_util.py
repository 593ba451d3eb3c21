"""Helpers for the frame damage recipes (tests/cases/frame_*.py).

A recipe module defines RULE (the one frame rule it must trigger), CELL (the
project cell it damages, built from source) and `damage(layout, cell) -> DBox`,
which edits the built cell in place and returns where the marker must be (um).
Geometry is found from the built cell (its boundary, labels and shapes), not
from hard-coded coordinates, so the recipes follow the cell when it changes.
"""
import json
from pathlib import Path

import klayout.db as kdb

RULES = json.loads((Path(__file__).resolve().parents[2] / "pair_audit" / "frame_rules.json").read_text())

# kit layer numbers (tech/sg13g2.map)
L = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Via1": 19, "Via2": 29, "Activ": 1}
BOUNDARY = tuple(RULES["boundary_layer"])


def layer(ly, name, purpose=0):
    return ly.layer(L[name], purpose)


def boundary_box(cell):
    ly = cell.layout()
    shapes = list(cell.shapes(ly.layer(*BOUNDARY)).each())
    assert len(shapes) == 1, "the undamaged cell has one boundary shape"
    return shapes[0], shapes[0].dbox


def find_label(cell, metal, text):
    """(shape, DPoint) of the label `text` on <metal>.text (purpose 25) in the top cell."""
    ly = cell.layout()
    hits = [s for s in cell.shapes(layer(ly, metal, 25)).each() if s.text_string == text]
    return hits


def region(cell, name, purpose=0):
    ly = cell.layout()
    return kdb.Region(cell.begin_shapes_rec(layer(ly, name, purpose)))


def is_free(cell, name, dbox, margin=0.25):
    """True if no shape of layer `name` comes within margin (um) of dbox."""
    ly = cell.layout()
    probe = kdb.Region(dbox.enlarged(margin, margin).to_itype(ly.dbu))
    return (region(cell, name) & probe).is_empty()


def insert(cell, name, dbox, purpose=0):
    cell.shapes(layer(cell.layout(), name, purpose)).insert(dbox)


def clearance(name):
    """FR.edge's clearance of a routing layer from the boundary (um): half its kit space."""
    return RULES["edge_clearance"]["layers"][name]["space"] / 2

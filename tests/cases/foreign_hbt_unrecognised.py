"""The degenerated pair of foreign_degen_pair.py with Q2 drawn without its TRANS
(26/0) layer: its emitter window is there, but the kit's LVS does not see an
HBT (it extracts npn13G2 only under TRANS). Schematic: foreign_degen_pair.cdl.

pair-audit lvs must name the unrecognised HBT with its place and the missing
layer, and the schematic device it leaves unmatched (Q2)."""
from foreign_util import draw
import foreign_degen_pair as base

CELL = "degen_pair"
ROLE = "damage"
CHECK = "lvs: unrecognised HBT (no TRANS) named with its place; schematic Q2 left unmatched"
TESTS = ['test_foreign.py::test_unrecognised_hbt_named']
SCHEMATIC = "foreign_degen_pair.cdl"
PORTS = base.PORTS


def devices():
    out = []
    for d in base.devices():
        if d[0] == "Q2":
            d = (d[0], d[1], d[2], d[3], {**d[4], "strip": [(26, 0)]})
        out.append(d)
    return out


def build(ly):
    return draw(ly, CELL, devices(), PORTS)

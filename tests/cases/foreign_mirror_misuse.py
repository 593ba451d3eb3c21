"""The mirror-biased pair of foreign_mirror_ef.py with a wiring error: Q2's base is
on the mirror net VBN instead of INN (in layout and schematic alike, as a designer
who mis-wired it would have both). Schematic: foreign_mirror_misuse.cdl.

A mirror is a legitimate bias source, but only for current sources: CML.bias must
flag VBN reaching the base of Q2, which is not a current source."""
from foreign_util import draw
import foreign_mirror_ef as base

CELL = "mirror_misuse"
ROLE = "damage"
CHECK = "cml CML.bias: mirror net VBN reaches the base of pair HBT Q2"
TESTS = ['test_foreign.py::test_mirror_bias_misuse_flagged']
PORTS = base.PORTS


def devices():
    out = []
    for d in base.devices():
        if d[0] == "Q2":
            d = (d[0], d[1], d[2], {**d[3], "B": "VBN"}, d[4])
        out.append(d)
    return out


def build(ly):
    return draw(ly, CELL, devices(), PORTS)

"""A differential pair biased by a current mirror, with emitter followers: the
tail Q3 and the follower sources Q7/Q8 take their base from the mirror net VBN,
set by the diode-connected reference Q4 (base = collector) fed through RREF from
VCC. No bias pin. Schematic: foreign_mirror_ef.cdl.

pair-audit cml must find the pair Q1/Q2, take Q4 as a legitimate bias source
(no CML.bias finding) and run its DC benches with --supply VCC=3.3 alone."""
from foreign_util import draw, hbt, res, tap

CELL = "mirror_ef"
ROLE = "control"
CHECK = "cml without a spec: mirror-biased pair Q1/Q2 with followers Q5/Q6, no finding"
TESTS = ['test_foreign.py::test_mirror_biased_pair']
PORTS = ["INP", "INN", "OUTP", "OUTN", "VCC", "VSS"]


def devices():
    return [
        hbt("Q1", "ZN", "INP", "TAIL"), tap("T1"),
        hbt("Q2", "ZP", "INN", "TAIL"), tap("T2"),
        hbt("Q3", "TAIL", "VBN", "E3"), tap("T3"),
        hbt("Q4", "VBN", "VBN", "E4"), tap("T4"),
        hbt("Q5", "VCC", "ZP", "OUTP"), tap("T5"),
        hbt("Q6", "VCC", "ZN", "OUTN"), tap("T6"),
        hbt("Q7", "OUTP", "VBN", "E7"), tap("T7"),
        hbt("Q8", "OUTN", "VBN", "E8"), tap("T8"),
        res("RL1", "VCC", "ZN", length=0.885),
        res("RL2", "VCC", "ZP", length=0.885),
        res("RREF", "VCC", "VBN", length=5.5),
        res("R3", "E3", "VSS", length=3.26),
        res("R4", "E4", "VSS", length=3.26),
        res("R7", "E7", "VSS", length=3.26),
        res("R8", "E8", "VSS", length=3.26),
    ]


def build(ly):
    return draw(ly, CELL, devices(), PORTS)

"""A CML pair whose two HBTs are placed rotated by 90 degrees (tail and loads
as cml_buf_1). The kit's LVS extracts we and le swapped on rotated HBTs (kit
issue 896: we = emitter bbox width, le = its height), so the kit reports a
mismatch against the correct schematic foreign_rotated_pair.cdl.

pair-audit lvs must report that once, with its cause, naming Q1 and Q2 (no
follow-on terminal errors); pair-audit cml must still find the pair."""
from foreign_util import draw, hbt, res, tap

CELL = "rotated_pair"
ROLE = "damage"
CHECK = "lvs: one finding naming the rotated-HBT we/le misextraction (kit issue 896) on Q1, Q2"
TESTS = ['test_foreign.py::test_rotated_pair_one_finding']
PORTS = ["INP", "INN", "ZP", "ZN", "VB", "VCC", "VSS"]


def devices():
    return [
        hbt("Q1", "ZN", "INP", "TAIL", rot=1), tap("T1"),
        hbt("Q2", "ZP", "INN", "TAIL", rot=1), tap("T2"),
        hbt("Q3", "TAIL", "VB", "EDEG"), tap("T3"),
        res("RT", "EDEG", "VSS", length=3.26),
        res("RL1", "VCC", "ZN", length=0.885),
        res("RL2", "VCC", "ZP", length=0.885),
    ]


def build(ly):
    return draw(ly, CELL, devices(), PORTS)

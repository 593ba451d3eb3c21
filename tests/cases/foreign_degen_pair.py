"""An emitter-degenerated differential pair (emitters joined through two equal
rppd resistors), tail current source on VB with its own degeneration, resistive
loads, a substrate tie beside each HBT. Schematic: foreign_degen_pair.cdl.

pair-audit cml must find the pair Q1/Q2 (common node TAIL through RE1/RE2) and
the tail Q3, without a spec (--supply VCC=3.3 --bias VB=1.75)."""
from foreign_util import draw, hbt, res, tap

CELL = "degen_pair"
ROLE = "control"
CHECK = "cml without a spec: degenerated pair Q1/Q2 found, no finding"
TESTS = ['test_foreign.py::test_degenerated_pair_without_spec', 'test_foreign.py::test_missing_values_named']
PORTS = ["INP", "INN", "ZP", "ZN", "VB", "VCC", "VSS"]


def devices():
    return [
        hbt("Q1", "ZN", "INP", "E1"), tap("T1"),
        hbt("Q2", "ZP", "INN", "E2"), tap("T2"),
        hbt("Q3", "TAIL", "VB", "EDEG"), tap("T3"),
        res("RE1", "E1", "TAIL", length=0.5),
        res("RE2", "E2", "TAIL", length=0.5),
        res("RT", "EDEG", "VSS", length=3.26),
        res("RL1", "VCC", "ZN", length=0.885),
        res("RL2", "VCC", "ZP", length=0.885),
    ]


def build(ly):
    return draw(ly, CELL, devices(), PORTS)

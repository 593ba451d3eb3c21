"""A CML pair drawn with parallel devices: each pair side is two Nx=2 HBTs in
parallel (Q1A || Q1B, Q2A || Q2B) and the tail two Nx=1 HBTs (Q3A || Q3B: same C,
B, E), which the kit's LVS merges into one device each with m=2. Schematic:
foreign_parallel.cdl (the pair sides written as Nx=2 m=2, the tail as two lines).

The device names must stay those of the LVS database from the walk through the
DC bench to the VCE table (each device once)."""
from foreign_util import draw, hbt, res, tap

CELL = "parallel_tail"
ROLE = "control"
CHECK = "cml: pair of Nx=2 m=2 HBTs found; VCE table names equal the LVS netlist's (merged m=2), no finding"
TESTS = ['test_foreign.py::test_merged_devices_keep_their_names']
PORTS = ["INP", "INN", "ZP", "ZN", "VB", "VCC", "VSS"]


def devices():
    return [
        hbt("Q1A", "ZN", "INP", "TAIL", nx=2), tap("T1"),
        hbt("Q1B", "ZN", "INP", "TAIL", nx=2), tap("T2"),
        hbt("Q2A", "ZP", "INN", "TAIL", nx=2), tap("T3"),
        hbt("Q2B", "ZP", "INN", "TAIL", nx=2), tap("T4"),
        hbt("Q3A", "TAIL", "VB", "EDEG"), tap("T5"),
        hbt("Q3B", "TAIL", "VB", "EDEG"), tap("T6"),
        res("RT", "EDEG", "VSS", w=1.0, length=3.26),
        res("RL1", "VCC", "ZN", w=1.0, length=0.885),
        res("RL2", "VCC", "ZP", w=1.0, length=0.885),
    ]


def build(ly):
    return draw(ly, CELL, devices(), PORTS)

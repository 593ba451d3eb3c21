"""The degenerated pair of foreign_degen_pair.py as a sub-cell with no substrate tie
of its own: the cell that instantiates it ties the substrate (as the kit's own HBT
test layouts and many tape-out sub-cells do). Schematic: foreign_tied_outside.cdl
(substrate terminals on sub!).

pair-audit lvs reports the floating substrate once (one finding naming Q1, Q2,
Q3), and with --substrate-outside as a note, no error; pair-audit cml
--substrate-outside states that CML.tie did not run and why."""
from foreign_util import draw
import foreign_degen_pair as base

CELL = "degen_pair_sub"
ROLE = "control"
CHECK = "lvs: one substrate finding (a note with --substrate-outside); cml: CML.tie not run, stated"
TESTS = ['test_foreign.py::test_substrate_tied_outside']
PORTS = base.PORTS


def devices():
    return [d for d in base.devices() if d[1] != "tie"]


def build(ly):
    return draw(ly, CELL, devices(), PORTS)

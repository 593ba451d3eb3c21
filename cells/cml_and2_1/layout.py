"""cml_and2_1: two-level CML AND2 (Z = A & B), drive _1: the XOR's floor plan, rewired.

Floor plan and routing: cells/cml_xor2_1/twolevel.py (shared by the three
two-level cells). Hand schematic: cml_and2_1.cdl.
"""
import importlib.util
from pathlib import Path

NAME = "cml_and2_1"
SITES = 123
# per upper HBT: (output its collector pulls: P = Z_P side, N = Z_N side; its base net)
WIRING = {"Q1": ("N", "UA_P"), "Q2": ("P", "UA_N"), "Q3": ("P", "UA_P"), "Q4": ("P", "UA_N")}
PINS = {"A_P": "A_P", "A_N": "A_N", "B_P": "B_P", "B_N": "B_N", "Z_P": "Z_P", "Z_N": "Z_N"}


def _twolevel():
    path = Path(__file__).resolve().parent.parent / "cml_xor2_1" / "twolevel.py"
    spec = importlib.util.spec_from_file_location("cells_twolevel", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def build(layout):
    return _twolevel().build_twolevel(layout, NAME, SITES, WIRING, PINS)

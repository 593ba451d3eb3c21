"""cml_dlatch_1: two-level CML D-latch (transparent while CK = 1), drive _1: the XOR's floor plan, rewired.

Floor plan and routing: cells/cml_xor2_1/twolevel.py (shared by the three
two-level cells). Hand schematic: cml_dlatch_1.cdl.
"""
from pair_audit.cells import load_generator

NAME = "cml_dlatch_1"
SITES = 123
# per upper HBT: (output its collector pulls: P = Z_P side, N = Z_N side; its base net)
WIRING = {"Q1": ("N", "UA_P"), "Q2": ("P", "UA_N"), "Q3": ("N", "ZP"), "Q4": ("P", "ZN")}
PINS = {"A_P": "D_P", "A_N": "D_N", "B_P": "CK_P", "B_N": "CK_N", "Z_P": "Q_P", "Z_N": "Q_N"}


def build(layout):
    return load_generator("cml_xor2_1", "twolevel.py").build_twolevel(layout, NAME, SITES, WIRING, PINS)

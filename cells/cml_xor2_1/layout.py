"""cml_xor2_1: two-level CML XOR2 (Z = A ^ B), drive _1.

Floor plan and routing: cells/cml_xor2_1/twolevel.py (shared by the three
two-level cells). Hand schematic: cml_xor2_1.cdl.
"""
from pair_audit.cells import load_generator

NAME = "cml_xor2_1"
SITES = 123
# per upper HBT: (output its collector pulls: P = Z_P side, N = Z_N side; its base net)
WIRING = {"Q1": ("P", "UA_P"), "Q2": ("N", "UA_N"), "Q3": ("N", "UA_P"), "Q4": ("P", "UA_N")}
PINS = {"A_P": "A_P", "A_N": "A_N", "B_P": "B_P", "B_N": "B_N", "Z_P": "Z_P", "Z_N": "Z_N"}


def build(layout):
    return load_generator("cml_xor2_1", "twolevel.py").build_twolevel(layout, NAME, SITES, WIRING, PINS)

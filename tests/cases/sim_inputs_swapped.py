"""Damaged netlist for the simulation test: the cell's first differential
input is wired crossed inside the cell (every device terminal on A_P now sits
on A_N and back), so Z_P follows A_N: the cell inverts where its Verilog model
buffers. The bench must report the decoded bits as different from the model.

damage(text, cell) rewrites the converted ngspice subcircuit of the cell
(extracted or schematic); the port list (.subckt line) is left alone.
"""
import re

EXPECT = "mismatch"


def damage(text, cell):
    a = cell.inputs[0]
    p, n = f"{a}_P", f"{a}_N"
    out = []
    for line in text.splitlines():
        if line.lower().startswith((".subckt", ".ends", "*")):
            out.append(line)
            continue
        toks = line.split()
        toks = [n if t == p else p if t == n else t for t in toks]
        out.append(" ".join(toks))
    res = "\n".join(out) + "\n"
    if res == text:
        raise AssertionError(f"damage: no device touches {p}/{n}")
    return res

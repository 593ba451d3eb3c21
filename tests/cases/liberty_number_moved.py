"""Damaged Liberty for the committed == regenerated check (issue 26): in a copy of
lib/liberty/pair_audit_typ.lib, one number moved by +1.9 %: cml_buf_1's Z_P
cell_rise from A_P at (40 ps, 10 fF), row 4, column 4 (8.140 -> 8.295 ps in the
file the issue names), below the 2 % the former compare let through.
liberty.compare must report that one number, with its cell, pin, arc and table.
(The table is found as tests/cases/liberty_delay_halved.py finds its own.)"""
import importlib.util
import re
from pathlib import Path

CELL, PIN, RELATED, TABLE = "cml_buf_1", "Z_P", "A_P", "cell_rise"
ROW, COL = 4, 4          # 1-based: slew 40 ps, load 10 fF
FACTOR = 1.019


def damage(text):
    """(damaged text, old value, new value) as printed."""
    spec = importlib.util.spec_from_file_location("halved", Path(__file__).with_name("liberty_delay_halved.py"))
    halved = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(halved)
    v0, v1 = halved.values_span(text, CELL, PIN, RELATED, TABLE)
    r = list(re.finditer(r'"([^"]*)"', text[v0:v1]))[ROW - 1]
    nums = r.group(1).split(", ")
    old = nums[COL - 1]
    nums[COL - 1] = new = f"{float(old) * FACTOR:.3f}"
    return text[:v0 + r.start(1)] + ", ".join(nums) + text[v0 + r.end(1):], old, new

"""Damaged Liberty for the committed == regenerated check (issue 26): in a copy of
lib/liberty/pair_audit_typ.lib, one number moved by +1.9 %: cml_buf_1's Z_P
cell_rise from A_P at (40 ps, 10 fF), row 4, column 4 (8.140 -> 8.295 ps in the
file the issue names), below the 2 % the former compare let through.
liberty.compare must report that one number, with its cell, pin, arc and table."""
import re

CELL, PIN, RELATED, TABLE = "cml_buf_1", "Z_P", "A_P", "cell_rise"
ROW, COL = 4, 4          # 1-based: slew 40 ps, load 10 fF
FACTOR = 1.019


def damage(text):
    """(damaged text, old value, new value) as printed."""
    m = re.search(r"\n  cell \(" + CELL + r"\) \{", text)
    if not m:
        raise AssertionError(f"damage: no cell {CELL}")
    p = text.index(f"pin ({PIN})", m.end())
    t = text.index(f'related_pin : "{RELATED}";', p)
    s = text.index(f"{TABLE} (", t)
    v = text.index("values (", s)
    rows = [r for r in re.finditer(r'"([^"]*)"', text[v:text.index(");", v)])]
    r = rows[ROW - 1]
    nums = r.group(1).split(", ")
    old = nums[COL - 1]
    new = f"{float(old) * FACTOR:.3f}"
    nums[COL - 1] = new
    a, b = v + r.start(1), v + r.end(1)
    return text[:a] + ", ".join(nums) + text[b:], old, new

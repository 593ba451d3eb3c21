"""Damaged Liberty for the arc re-simulation test: in the committed
lib/liberty/pair_audit_typ.lib, the cell_rise table of cml_buf_1's Z_P from
A_P (the arc the check re-simulates) is halved. Re-simulating that arc on the
extracted netlist must then disagree with the table by far more than 10 %.
"""
import re

CELL = "cml_buf_1"
PIN = "Z_P"
RELATED = "A_P"
TABLE = "cell_rise"


def values_span(text, cell, pin, related, table):
    """(start, end) of the values ( ... ) body of a cell's pin's table from a related pin."""
    m = re.search(r"\n  cell \(" + cell + r"\) \{", text)
    if not m:
        raise AssertionError(f"damage: no cell {cell}")
    p = text.index(f"pin ({pin})", m.end())
    t = text.index(f'related_pin : "{related}";', p)
    s = text.index(f"{table} (", t)
    v0 = text.index("values (", s)
    return v0, text.index(");", v0)


def damage(text):
    """Return the Liberty text with one delay table halved."""
    v0, v1 = values_span(text, CELL, PIN, RELATED, TABLE)
    block = text[v0:v1]
    halved = re.sub(r"-?\d+\.\d+", lambda x: f"{float(x.group(0)) / 2:.3f}", block)
    if halved == block:
        raise AssertionError("damage: no numbers in the table")
    return text[:v0] + halved + text[v1:]

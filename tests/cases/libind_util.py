"""Text edits of a Liberty file for the damaged copies of the independent Liberty check
(tests/test_liberty_independent.py, issue 27): find one timing group of a cell's pin and
change a table, an attribute or a timing type in it, as a faulty characterisation would."""
import re


def _group_end(text, i):
    """Index just past the '}' closing the group whose '{' is at or after i."""
    i = text.index("{", i)
    depth = 0
    while True:
        depth += (text[i] == "{") - (text[i] == "}")
        i += 1
        if depth == 0:
            return i


def cell_span(text, cell):
    m = re.search(r"\n  cell \(" + re.escape(cell) + r"\) \{", text)
    if not m:
        raise AssertionError(f"damage: no cell {cell}")
    return m.start(), _group_end(text, m.start())


def pin_span(text, cell, pin):
    a, b = cell_span(text, cell)
    m = re.compile(r"\n    pin \(" + re.escape(pin) + r"\) \{").search(text, a, b)
    if not m:
        raise AssertionError(f"damage: no pin {pin} in {cell}")
    return m.start(), _group_end(text, m.start())


def timing_spans(text, cell, pin, related, timing_type=None):
    """[(start, end)] of the pin's timing groups from `related` (of that timing_type)."""
    a, b = pin_span(text, cell, pin)
    out = []
    for m in re.compile(r"\n      timing \(\) \{").finditer(text, a, b):
        s, e = m.start(), _group_end(text, m.start())
        g = text[s:e]
        if f'related_pin : "{related}";' in g and (timing_type is None or f"timing_type : {timing_type};" in g):
            out.append((s, e))
    if not out:
        raise AssertionError(f"damage: no timing of {cell}/{pin} from {related} ({timing_type})")
    return out


def table_values(text, start, end, kind):
    """(v0, v1): the span of the values ( ... ) of table `kind` inside [start, end)."""
    m = re.compile(r"\b" + kind + r" \(").search(text, start, end)
    if not m:
        raise AssertionError(f"damage: no {kind} table")
    v0 = text.index("values (", m.end())
    return v0, text.index(");", v0)


def map_table(text, cell, pin, related, kind, fn, timing_type=None):
    """Apply fn to every number of one table."""
    s, e = timing_spans(text, cell, pin, related, timing_type)[0]
    v0, v1 = table_values(text, s, e, kind)
    block = text[v0:v1]
    new = re.sub(r"-?\d+\.\d+", lambda x: f"{fn(float(x.group(0))):.3f}", block)
    if new == block:
        raise AssertionError("damage: the table did not change")
    return text[:v0] + new + text[v1:]


def swap_tables(text, cell, pin, related, a, b, timing_type=None):
    """Exchange the values of tables a and b of one timing group."""
    s, e = timing_spans(text, cell, pin, related, timing_type)[0]
    (a0, a1), (b0, b1) = table_values(text, s, e, a), table_values(text, s, e, b)
    va, vb = text[a0:a1], text[b0:b1]
    if va == vb:
        raise AssertionError(f"damage: {a} and {b} are equal")
    if a0 > b0:
        (a0, a1, va), (b0, b1, vb) = (b0, b1, vb), (a0, a1, va)
    return text[:a0] + vb + text[a1:b0] + va + text[b1:]


def set_table(text, cell, pin, related, kind, rows, timing_type=None):
    """Replace one table's values with rows (a list of lists)."""
    s, e = timing_spans(text, cell, pin, related, timing_type)[0]
    v0, v1 = table_values(text, s, e, kind)
    ind = text[text.rindex("\n", 0, v0) + 1:v0]
    body = (", \\\n" + ind + "  ").join('"' + ", ".join(f"{v:.3f}" for v in r) + '"' for r in rows)
    return text[:v0] + f"values ( \\\n{ind}  {body} " + text[v1:]


def replace_in_timing(text, cell, pin, related, old, new, timing_type=None, every=False):
    """Replace `old` by `new` inside the pin's timing group(s) from related."""
    spans = timing_spans(text, cell, pin, related, timing_type)
    for s, e in sorted(spans if every else spans[:1], reverse=True):
        g = text[s:e]
        if old not in g:
            raise AssertionError(f"damage: {old!r} not in the timing group")
        text = text[:s] + g.replace(old, new) + text[e:]
    return text


def map_attr(text, cell, attr, fn, pin=None):
    """Apply fn to the number of every `attr : number;` of a cell (or of one of its pins):
    cell_leakage_power, a leakage_power group's value, a pin's capacitance."""
    a, b = pin_span(text, cell, pin) if pin else cell_span(text, cell)
    block = text[a:b]
    new = re.sub(r"(\b" + attr + r" : )(-?\d+(?:\.\d+)?)", lambda m: f"{m.group(1)}{fn(float(m.group(2))):.4f}", block)
    if new == block:
        raise AssertionError(f"damage: no {attr} in {cell} {pin or ''}")
    return text[:a] + new + text[b:]

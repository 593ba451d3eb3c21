"""Damaged copy of lib/liberty/pair_audit_slow.lib (issue 30): cml_dff_1's Q_P allowed
40 fF instead of the tables' end, 20 fF (the design rule check would then pass a pin
that STA extrapolates for)."""
import re

BLOCK = None
FILE = "pair_audit_slow.lib"
EXPECT = "cml_dff_1/Q_P max_capacitance 40"


def damage(text):
    m = re.search(r"\n  cell \(cml_dff_1\) \{.*?\n    pin \(Q_P\) \{.*?max_capacitance : 20;", text, re.S)
    assert m, "no max_capacitance on cml_dff_1/Q_P"
    return text[:m.end() - 3] + "40;" + text[m.end():]

"""Damaged copy of flow/mixed.sdc (issue 30): DOUT's load 5 fF -> 2 fF and a late
derate of 0.95 added (both make the block look faster)."""
import re

BLOCK = "mixed"
FILE = "mixed.sdc"
EXPECT = "set_timing_derate -late 0.95"


def damage(text):
    new = re.sub(r"^set_load 5\.0\b", "set_load 2.0", text, count=1, flags=re.M)
    assert new != text, "no `set_load 5.0` line"
    return new + "set_timing_derate -late 0.95\n"

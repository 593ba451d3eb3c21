"""Damaged copy of flow/prbs.sdc (issue 30): the input clock's transition 20 ps ->
30 ps (still inside the Liberty's slew axis; STA closes)."""
import re

BLOCK = "prbs"
FILE = "prbs.sdc"
EXPECT = "set_input_transition 30 "


def damage(text):
    new = re.sub(r"^set_input_transition 20\.0\b", "set_input_transition 30.0", text, count=1, flags=re.M)
    assert new != text, "no `set_input_transition 20.0` line"
    return new

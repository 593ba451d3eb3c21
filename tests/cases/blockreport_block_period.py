"""Damaged copy of lib/reports/block.md (issue 30): the STA line states another clock
than the run's (the report says 150 ps while the SDC holds 400 ps, or the other way
round), so the committed report no longer matches what the flow produces."""
import re

REPORT = "lib/reports/block.md"
TEST = "test_block.py::test_damaged_report_caught"
EXPECT = "ps clock"


def damage(text):
    new = re.sub(r"at a ([\d.]+) ps clock", lambda m: f"at a {float(m.group(1)) + 250:.1f} ps clock", text, count=1)
    assert new != text, "no `at a ... ps clock` in the report"
    return new

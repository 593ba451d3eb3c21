"""Damaged copy of lib/reports/prbs.md (issue 30): the highest clock that closes in STA
stated 1 ps shorter at typ than the run finds."""
import re

REPORT = "lib/reports/prbs.md"
TEST = "test_prbs.py::test_damaged_report_caught"
EXPECT = "Highest clock that closes"


def damage(text):
    new = re.sub(r"(Highest clock that closes in STA.*?: typ )([\d.]+)",
                 lambda m: f"{m.group(1)}{float(m.group(2)) - 1:.3f}", text, count=1)
    assert new != text, "no `Highest clock that closes ... typ` line in the report"
    return new

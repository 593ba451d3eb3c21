"""Damaged copy of lib/reports/mixed_block.md (issue 30): the routed wire length stated
10 um shorter than the run's."""
import re

REPORT = "lib/reports/mixed_block.md"
TEST = "test_mixed_block.py::test_damaged_report_caught"
EXPECT = "um of wire"


def damage(text):
    new = re.sub(r"Router: ([\d.]+) um of wire", lambda m: f"Router: {float(m.group(1)) - 10:.2f} um of wire", text,
                 count=1)
    assert new != text, "no `Router: ... um of wire` in the report"
    return new

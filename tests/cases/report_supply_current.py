"""Damaged cell report: the typ supply current of cml_ef_1 halved (one follower's
current lost). tests/test_reports.py must flag the row."""
import re

from report_util import edit_row

CELL = "cml_ef_1"
ROW = "supply current typ/slow mA, extracted bench"


def damage(text):
    return edit_row(text, ROW, lambda ours: re.sub(r"[\d.]+", lambda m: f"{float(m.group(0)) / 2:.3f}", ours, count=1))

"""Damaged cell report: the extracted-bench typ delay of cml_buf_1 made 30 % faster
(outside the bench tolerance). tests/test_reports.py must flag that row."""
import re

from report_util import edit_row

CELL = "cml_buf_1"
ROW = "delay typ/slow ps, extracted bench"


def damage(text):
    return edit_row(text, ROW, lambda ours: re.sub(r"[\d.]+", lambda m: f"{float(m.group(0)) * 0.7:.1f}", ours, count=1))

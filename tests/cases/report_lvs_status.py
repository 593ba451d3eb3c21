"""Damaged cell report: the kit LVS verdict of cml_dlatch_1 flipped (match <->
mismatch). tests/test_reports.py must flag the row."""
from report_util import edit_row
CELL = "cml_dlatch_1"
ROW = "kit LVS (run_lvs.py)"


def damage(text):
    return edit_row(text, ROW, lambda ours: ("mismatch" + ours[len("match"):]) if ours.startswith("match")
                    else ("match" + ours[len("mismatch"):]))

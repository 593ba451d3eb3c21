"""Damaged cell report: the slow-corner single-ended swing of cml_and2_1 raised by
40 mV (outside the 10 mV bench tolerance). tests/test_reports.py must flag it."""
import re

from report_util import edit_row

CELL = "cml_and2_1"
ROW = "swing single-ended typ/slow mV, extracted bench"


def damage(text):
    def slow_plus_40(ours):
        m = list(re.finditer(r"\d+", ours))[1]      # typ, slow, (max typ, slow): the slow minimum
        return ours[:m.start()] + str(int(m.group(0)) + 40) + ours[m.end():]
    return edit_row(text, ROW, slow_plus_40)

"""Damaged cell report: the kit DRC status of cml_xor2_1 changed (a clean cell
reported with one violation, or a violating one reported clean). Statuses are
compared exactly; tests/test_reports.py must flag the row."""
from report_util import edit_row
CELL = "cml_xor2_1"
ROW = "kit DRC (run_drc.py --no_density)"


def damage(text):
    return edit_row(text, ROW, lambda ours: "violations (minimal 1, maximal-only 0): M1.b 1" if ours.startswith("clean")
                    else "clean (minimal 0, maximal-only 0)")

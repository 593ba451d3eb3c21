"""Damaged cell report: the slow-corner single-ended swing of cml_and2_1 raised by
40 mV (outside the 10 mV bench tolerance). tests/test_reports.py must flag it."""
import re

CELL = "cml_and2_1"
ROW = "swing single-ended typ/slow mV, extracted bench"


def damage(text):
    out = []
    for line in text.splitlines():
        if line.startswith(f"| {ROW} |"):
            head, ours, rest = line.split(" | ", 2)
            nums = list(re.finditer(r"\d+", ours))
            m = nums[1]                      # typ, slow, (max typ, slow): the slow minimum
            ours = ours[:m.start()] + str(int(m.group(0)) + 40) + ours[m.end():]
            line = " | ".join((head, ours, rest))
        out.append(line)
    return "\n".join(out) + "\n"

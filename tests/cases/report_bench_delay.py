"""Damaged cell report: the extracted-bench typ delay of cml_buf_1 made 30 % faster
(outside the bench tolerance). tests/test_reports.py must flag that row."""
import re

CELL = "cml_buf_1"
ROW = "delay typ/slow ps, extracted bench"


def damage(text):
    out = []
    for line in text.splitlines():
        if line.startswith(f"| {ROW} |"):
            head, ours, rest = line.split(" | ", 2)
            ours = re.sub(r"[\d.]+", lambda m: f"{float(m.group(0)) * 0.7:.1f}", ours, count=1)
            line = " | ".join((head, ours, rest))
        out.append(line)
    return "\n".join(out) + "\n"

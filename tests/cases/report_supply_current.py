"""Damaged cell report: the typ supply current of cml_ef_1 halved (one follower's
current lost). tests/test_reports.py must flag the row."""
import re

CELL = "cml_ef_1"
ROW = "supply current typ/slow mA, extracted bench"


def damage(text):
    out = []
    for line in text.splitlines():
        if line.startswith(f"| {ROW} |"):
            head, ours, rest = line.split(" | ", 2)
            ours = re.sub(r"[\d.]+", lambda m: f"{float(m.group(0)) / 2:.3f}", ours, count=1)
            line = " | ".join((head, ours, rest))
        out.append(line)
    return "\n".join(out) + "\n"

"""Damaged cell report: the kit LVS verdict of cml_dlatch_1 flipped (match <->
mismatch). tests/test_reports.py must flag the row."""
CELL = "cml_dlatch_1"
ROW = "kit LVS (run_lvs.py)"


def damage(text):
    out = []
    for line in text.splitlines():
        if line.startswith(f"| {ROW} |"):
            head, ours, rest = line.split(" | ", 2)
            ours = ("mismatch" + ours[len("match"):]) if ours.startswith("match") else ("match" + ours[len("mismatch"):])
            line = " | ".join((head, ours, rest))
        out.append(line)
    return "\n".join(out) + "\n"

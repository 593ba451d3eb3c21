"""Helper for the cell-report damage recipes (tests/cases/report_*.py).

A recipe defines CELL, ROW (the report row it damages) and damage(text) -> text;
edit_row rewrites our cell's column of that row and leaves the rest alone."""


def edit_row(text, row, fn):
    """text with fn(ours) in place of the 'ours' column of the row named `row`."""
    out = []
    for line in text.splitlines():
        if line.startswith(f"| {row} |"):
            head, ours, rest = line.split(" | ", 2)
            line = " | ".join((head, fn(ours), rest))
        out.append(line)
    return "\n".join(out) + "\n"

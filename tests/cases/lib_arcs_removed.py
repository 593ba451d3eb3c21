"""Damaged Liberty: every timing group of one cell (cml_buf_1) removed from a
copy of the typ corner file; the slow file stays whole. OpenSTA, reading both
corners with the block, must warn (the slow corner's arcs have no typ
counterpart; the latches behind the clock buffer go unclocked)."""
import re

CELL = "cml_buf_1"


def _close(text, open_at):
    depth = 0
    for k in range(open_at, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return k
    raise ValueError("unbalanced braces")


def damage(lib_text, cell=CELL):
    i = lib_text.index(f"cell ({cell})")
    j = lib_text.index("{", i)
    k = _close(lib_text, j)
    body, out, pos = lib_text[j:k], [], 0
    for m in re.finditer(r"timing\s*\(\s*\)\s*\{", body):
        if m.start() < pos:
            continue
        q = _close(body, m.end() - 1)
        out.append(body[pos:m.start()])
        pos = q + 1
    if not out:
        raise ValueError(f"{cell} has no timing groups")
    out.append(body[pos:])
    return lib_text[:j] + "".join(out) + lib_text[k:]

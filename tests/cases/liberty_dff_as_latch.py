"""Damaged timing view: cml_dff_1 in a copy of lib/liberty/pair_audit_typ.lib
described as a latch (the ff group replaced by a latch group enabled by CK_P,
its checks against the falling edge), the branch of pair_audit.liberty.seq_kind
that a flip-flop must not take. OpenSTA then times the flip-flop pipeline's
paths as latch paths (time borrowed, half-period checks): the worst slack no
longer moves by the whole period change. The sequential STA test must flag it."""
import re

CELL = "cml_dff_1"


def damage(text):
    m = re.search(r"\n  cell \(" + CELL + r"\) \{", text)
    if not m:
        raise AssertionError(f"damage: no cell {CELL}")
    end = text.index("\n  cell (", m.end()) if "\n  cell (" in text[m.end():] else len(text)
    body = text[m.end():end]
    ff = re.search(r"    ff \(IQ, IQN\) \{\n.*?\n    \}\n", body, re.S)
    if not ff:
        raise AssertionError("damage: no ff group")
    new = body.replace(ff.group(0), '    latch (IQ, IQN) {\n      enable : "CK_P";\n      data_in : "D_P";\n    }\n')
    new = new.replace("timing_type : setup_rising;", "timing_type : setup_falling;")
    new = new.replace("timing_type : hold_rising;", "timing_type : hold_falling;")
    return text[:m.end()] + new + text[end:]

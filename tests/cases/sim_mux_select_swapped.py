"""cml_mux2_1's extracted netlist with S_P and S_N crossed inside the cell
(every device terminal on S_P now sits on S_N and back): the cell selects A
where its Verilog model selects B. The bench must report the decoded bits as
different from the model."""
CELL = "cml_mux2_1"
EXPECT = "mismatch"


def damage(text, cell):
    p, n = "S_P", "S_N"
    out = []
    for line in text.splitlines():
        if line.lower().startswith((".subckt", ".ends", "*")):
            out.append(line)
            continue
        out.append(" ".join(n if t == p else p if t == n else t for t in line.split()))
    res = "\n".join(out) + "\n"
    if res == text:
        raise AssertionError("damage: no device touches S_P/S_N")
    return res

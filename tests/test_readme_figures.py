"""README figures that move with the code, read again from what the code committed.

Issue 31: sentences of README.md stated figures that the landed build no longer
reproduced (input pin capacitances, CI times, the Liberty regeneration). A figure
that comes from a committed file (lib/liberty, lib/reports) or from a quick run
(OpenSTA on tests/sta) is listed here with the place it comes from, and the
test fails when the README's number is not the one the file gives now, rounded as
the README writes it. Figures measured once on a machine (wall times, benchmark
ratios) are not here: the README gives them with their commit and date.
"""
import re
import sys
from pathlib import Path

import pytest

from pair_audit.library import liberty as L

ROOT = Path(__file__).resolve().parent.parent
README = (ROOT / "README.md").read_text()
LIB = {c: ROOT / "lib" / "liberty" / f"pair_audit_{c}.lib" for c in ("typ", "slow", "fast")}
TWO_LEVEL = ("cml_xor2_1", "cml_and2_1", "cml_dlatch_1", "cml_mux2_1")
NUM = r"([-+]?\d+(?:\.\d+)?)"


def readme(pattern):
    """The numbers of the one README passage that matches pattern (whitespace free)."""
    rx = re.compile(pattern.replace(" ", r"\s+"))
    found = rx.findall(README)
    assert len(found) == 1, f"README.md: {len(found)} passages match {pattern!r} (want 1)"
    got = found[0]
    return [float(x) for x in (got if isinstance(got, tuple) else (got,))]


def _cell(lib, name):
    root = L.parse_groups(Path(lib).read_text())
    return next(g for g in root[3][0][3] if g[0] == "cell" and g[1] == name)


def _input_caps(lib, name):
    return {p[1]: float(p[2]["capacitance"]) for p in _cell(lib, name)[3]
            if p[0] == "pin" and p[2].get("direction") == "input" and p[1] != "VB"}


def _worst_data_arc(lib, name):
    """Largest cell_rise/cell_fall at 20 ps / 5 fF over the arcs from a data (not clock) pin to a _P output."""
    clocks = {"CK_P"}
    si, li = L.SLEWS.index(L.NOMINAL[0]), L.LOADS.index(L.NOMINAL[1])
    worst = 0.0
    for p in _cell(lib, name)[3]:
        if p[0] != "pin" or p[2].get("direction") != "output" or not p[1].endswith("_P"):
            continue
        for tm in p[3]:
            if tm[0] != "timing" or tm[2].get("related_pin") in clocks:
                continue
            for which in ("cell_rise", "cell_fall"):
                worst = max(worst, L.lib_table(lib, name, p[1], tm[2]["related_pin"], which)[si][li])
    return worst


def test_two_level_cells_sentence():
    """'worst data arc per cell A-B ps, latch CK->Q C ps, input pins D-E fF except the XOR's A (F / G fF'"""
    lib = LIB["typ"]
    got = readme(rf"worst data arc per cell {NUM}-{NUM} ps, latch CK->Q {NUM} ps[^,]*, input pins {NUM}-{NUM} fF "
                 rf"except the XOR's A \({NUM} / {NUM} fF")
    worst = [_worst_data_arc(lib, n) for n in TWO_LEVEL]
    si, li = L.SLEWS.index(L.NOMINAL[0]), L.LOADS.index(L.NOMINAL[1])
    ckq = max(L.lib_table(lib, "cml_dlatch_1", "Q_P", "CK_P", w)[si][li] for w in ("cell_rise", "cell_fall"))
    caps = [c for n in TWO_LEVEL for pin, c in _input_caps(lib, n).items() if not (n == "cml_xor2_1" and pin.startswith("A_"))]
    xor_a = _input_caps(lib, "cml_xor2_1")
    want = [min(worst), max(worst), ckq, min(caps), max(caps), xor_a["A_P"], xor_a["A_N"]]
    assert [f"{x:.1f}" for x in got] == [f"{x:.1f}" for x in want], \
        f"README says {got}, lib/liberty/pair_audit_typ.lib gives {[round(x, 2) for x in want]}"


def test_history_range_per_corner():
    """'settled against after from A % to B % (typ), ... (slow), ... (fast)': each Liberty header's range."""
    got = readme(rf"settled against after from {NUM} % to {NUM} % \(typ\), {NUM} % to {NUM} % \(slow\), "
                 rf"{NUM} % to {NUM} % \(fast\)")
    want = []
    for c in ("typ", "slow", "fast"):
        head = LIB[c].read_text().split("*/", 1)[0]
        m = re.search(r"after one's: from ([-+\d.]+)%.*?to ([-+\d.]+)%", head, re.S)
        assert m, f"{LIB[c].name}: no history range in the header"
        want += [float(m.group(1)), float(m.group(2))]
    assert [f"{x:+.1f}" for x in got] == [f"{x:+.1f}" for x in want], f"README {got}, Liberty headers {want}"


def test_bias_cell_sentence():
    """VB range and tail spread of the bias cell: lib/reports/cml_bias_1.md (pair-audit bias)."""
    got = readme(rf"`cml_bias_1` \(one per 16 tails; {NUM}\.\.{NUM} V over the corners\), which holds every "
                 rf"0\.5 mA tail \(RE 1\.48 k\) within {NUM}\.\.{NUM} %")
    rep = (ROOT / "lib" / "reports" / "cml_bias_1.md").read_text()
    vbs = [float(m) for m in re.findall(r"^\| hbt_\w+ \| res_\w+ \| [-\d.]+ \| [\d.]+ \| ([\d.]+) \|", rep, re.M)]
    assert len(vbs) == 27, f"cml_bias_1.md: {len(vbs)} rows"
    m = re.search(rf"mA: {NUM} % \.\. {NUM} % of", rep)
    want = [min(vbs), max(vbs), float(m.group(1)), float(m.group(2))]
    assert [f"{x:.2f}" for x in got[:2]] == [f"{x:.2f}" for x in want[:2]], f"README VB {got[:2]}, report {want[:2]}"
    assert [f"{x:+.1f}" for x in got[2:]] == [f"{x:+.1f}" for x in want[2:]], f"README {got[2:]} %, report {want[2:]}"


def test_block_pairs_sentence():
    """'On flow/block.v: N of M routed pairs within the symmetry limits': lib/reports/block.md."""
    got = readme(rf"On flow/block\.v: {NUM} of {NUM} routed pairs within the symmetry limits")
    m = re.search(rf"{NUM} of {NUM} routed pairs within the limits", (ROOT / "lib" / "reports" / "block.md").read_text())
    assert m, "block.md states no routed-pair count"
    assert got == [float(m.group(1)), float(m.group(2))], f"README {got}, block.md {m.groups()}"


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_dff_pipeline_slack_sentence(corner, tmp_path):
    """'worst setup slack typ A -> B ps, slow C -> D ps for 150 -> 250 ps': OpenSTA on tests/sta/dff_pipeline.v."""
    sys.path.insert(0, str(ROOT / "tests"))
    import test_sta_sequential as T
    got = readme(rf"worst setup slack typ {NUM} -> {NUM} ps, slow {NUM} -> {NUM} ps for 150 -> 250 ps")
    problems, worst = T.judge(T.LIBS[corner], "dff_pipeline", tmp_path)
    assert not problems, problems
    k = 0 if corner == "typ" else 2
    want = [worst[150.0], worst[250.0]]
    assert [f"{x:.1f}" for x in got[k:k + 2]] == [f"{x:.1f}" for x in want], f"README {got[k:k + 2]}, STA {want}"


def test_div2_clock_pins_sentence():
    """cml_div2_1's row: 'CK_P/CK_N a/b fF typ, c/d fF slow' from the typ and slow Liberty."""
    got = readme(rf"CK_P/CK_N {NUM}/{NUM} fF typ, {NUM}/{NUM} fF slow")
    want = [_input_caps(LIB[c], "cml_div2_1")[p] for c in ("typ", "slow") for p in ("CK_P", "CK_N")]
    assert [f"{x:.2f}" for x in got] == [f"{x:.2f}" for x in want], f"README {got}, Liberty {want}"

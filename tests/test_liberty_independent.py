"""The committed Liberty files against an independent simulation (issue 27).

pair_audit/library/libverify.py re-simulates the entries of lib/liberty/pair_audit_*.lib
with benches, deck writing and threshold crossings of its own (nothing of liberty.py or
iface_liberty.py), on the cells' klayout-pex netlists: for every timed cell at typ, slow
and fast, the arcs the simulation finds and their sense, delay and transition tables at two
table points (both output pins, each the worst of a settled and a 150-ps history, within
3 % / 0.15 ps and 4 % / 0.3 ps, rise and fall not swapped), CK->Q of latches, flip-flops and
the divider, the sequential group and the checking CK edge, setup and hold (1.5 ps to the
safe side must pass, 8 ps to the unsafe side must not), input capacitances (3 %) and
leakage (2 %). Damaged copies (tests/cases/libind_*.py, and the halved delays of
liberty_delay_halved.py and liberty_iface_delay_halved.py) must each raise a finding on the
damaged entry that the committed file does not raise.
"""
import re
from pathlib import Path

import pytest

from conftest import load_recipe, run_once
from pair_audit.library import libverify as V

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("typ", "slow", "fast")
LIBS = {c: ROOT / "lib" / "liberty" / f"pair_audit_{c}.lib" for c in CORNERS}
CELLS = V.timed_cells()
# the damaged copies: tests/cases/libind_*.py, and two of test_liberty.py's (same damage, this check)
REUSED = {"liberty_delay_halved": ("typ", r"Z_P from A_P at 20 ps / 5 fF: cell_rise "),
          "liberty_iface_delay_halved": ("typ", r"Z from A_P at 20 ps / 5 fF: cell_fall ")}
DAMAGES = sorted(p.stem for p in CASES.glob("libind_*.py") if p.stem != "libind_util") + sorted(REUSED)


@pytest.fixture(scope="session")
def pex(tmp_path_factory, worker_id):
    """A cell's extracted netlist (klayout-pex), made once per session for all workers."""
    def get(name):
        def produce(out):
            out.mkdir(parents=True, exist_ok=True)
            (out / "dut.sp").write_text(V.extracted_netlist(name, out))
        return (run_once(tmp_path_factory, worker_id, f"libverify_pex_{name}", produce) / "dut.sp").read_text()
    return get


def _summary(r):
    d = [abs(x["err"]) for x in r["rows"] if x["err"] is not None and x["entry"].startswith("cell_")]
    t = [abs(x["err"]) for x in r["rows"] if x["err"] is not None and "transition" in x["entry"]]
    return (f"{r['cell']} {r['corner']}: {len(r['rows'])} entries compared, largest difference delay "
            f"{max(d, default=0):.1%}, transition {max(t, default=0):.1%}; ngspice {r['seconds']:.1f} s")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_liberty_agrees_with_independent_simulation(name, corner, pex, tmp_path):
    r = V.verify_cell(LIBS[corner], name, corner, pex(name), tmp_path)
    print(_summary(r))
    assert r["rows"], f"{name} {corner}: nothing compared"
    assert not r["findings"], f"{len(r['findings'])} finding(s):\n" + "\n".join(r["findings"][:40])


@pytest.mark.parametrize("case", DAMAGES)
def test_damaged_liberty_caught(case, pex, tmp_path):
    mod = load_recipe(CASES / f"{case}.py")
    corner, expect = REUSED.get(case) or (mod.CORNER, mod.EXPECT)
    good = LIBS[corner]
    bad = tmp_path / good.name
    bad.write_text(mod.damage(good.read_text()))
    text = pex(mod.CELL)
    before = V.verify_cell(good, mod.CELL, corner, text, tmp_path / "good")["findings"]
    after = V.verify_cell(bad, mod.CELL, corner, text, tmp_path / "bad")["findings"]
    new = [f for f in after if f not in before]
    assert any(re.search(expect, f) for f in new), \
        f"{case} not caught (expected /{expect}/ among the new findings):\n" + "\n".join(new[:20] or ["(none)"])

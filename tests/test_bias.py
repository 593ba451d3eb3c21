"""pair-audit bias: the bias cell cml_bias_1 AS DRAWN (the klayout-pex extraction of
the cell built from its generator) holds every tail at 0.5 mA within the spec's
tolerance over its grid of model corners x temperatures x supplies, feeding its
rated load (16 extracted cml_buf_1, inputs static; ngspice). The VB every bench
takes (Cell.bias_value -> bias.vb) is that extraction's, and it moves with the
layout: a damaged copy whose RA2 is drawn in more pieces of the same total length
(tests/cases/bias_ra2_split.py: the kit LVS still matches) is caught. The hand
schematic, written with the resistors as the pieces the layout draws, gives the
extraction's figures (CML.em and the interface benches embed it). Case c-01
(../shared/cases/c-01, issue 24: the old layout's pieces) exits 1 with its tails
+8.8..+28.6 %. The damaged schematic tests/cases/bias_rb_short.cdl is flagged;
bad input is one line, exit 2."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = yaml.safe_load((ROOT / "cells" / "cml_bias_1" / "spec.yaml").read_text())
C01 = ROOT.parent / "shared" / "cases" / "c-01"
sys.path.insert(0, str(CASES))


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "pair_audit.cli", "bias", *args], capture_output=True,
                          text=True, cwd=ROOT, timeout=1800)


def run_json(*args, rc=0):
    p = run_cli("--json", *args)
    assert p.returncode == rc, p.stdout[-2000:] + p.stderr[-2000:]
    return json.loads(p.stdout)


def point(res, hbt, temp, vcc):
    return next(r for r in res["rows"] if r["hbt"] == hbt and r["temp"] == temp and r["vcc"] == vcc)


@pytest.fixture(scope="module")
def drawn():
    return run_json()


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    import bias_ra2_split
    return bias_ra2_split.build(tmp_path_factory.mktemp("bias_ra2_split"))


def test_drawn_cell_holds_the_tails(drawn):
    assert "klayout-pex" in drawn["bias"] and "klayout-pex" in drawn["load"], (drawn["bias"], drawn["load"])
    g = SPEC["grid"]
    assert len(drawn["rows"]) == len(g["models"]) * len(g["temps"]) * len(g["vcc"])
    assert {r["vcc"] for r in drawn["rows"]} == {float(v) for v in g["vcc"]}
    tol = SPEC["tail_tolerance"]
    for r in drawn["rows"]:
        assert abs(r["itail"] / SPEC["tail_current"] - 1) <= tol, r
        assert 1.2 < r["vb"] < 2.0, r          # a real base voltage, not a rail


def test_committed_report_is_the_drawn_cell(drawn):
    """lib/reports/cml_bias_1.md and the spec's measured_drawn are what the drawn cell measures now."""
    text = (ROOT / "lib" / "reports" / "cml_bias_1.md").read_text()
    rows = re.findall(r"^\| (hbt_\w+) \| res_\w+ \| (-?\d+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|", text, re.M)
    assert len(rows) == len(drawn["rows"]), "report rows"
    for h, t, v, vb, it in rows:
        r = point(drawn, h, float(t), float(v))
        assert abs(float(vb) - r["vb"]) <= 0.002 and abs(float(it) * 1e-3 - r["itail"]) <= 0.002 * r["itail"], (h, t, v)
    m = SPEC["measured_drawn"]["tail_current"]
    lo, hi = (float(x) for x in re.findall(r"([-+]\d+\.\d) %", m))
    assert abs(lo - 100 * drawn["dev_lo"]) <= 0.15 and abs(hi - 100 * drawn["dev_hi"]) <= 0.15, m


def test_schematic_is_the_circuit_as_drawn(drawn):
    """The hand schematic (resistors written as the drawn pieces) = the extraction at DC."""
    sch = run_json("--schematic", str(ROOT / "cells" / "cml_bias_1" / "cml_bias_1.cdl"))
    assert sch["bias"].startswith("schematic")
    for r in drawn["rows"]:
        s = point(sch, r["hbt"], r["temp"], r["vcc"])
        assert abs(s["vb"] - r["vb"]) <= 0.001 and abs(s["itail"] / r["itail"] - 1) <= 0.002, (r, s)


def test_benches_take_vb_from_the_drawn_cell(drawn, damaged):
    """Cell.bias_value (every bench: sim, liberty, CML DC points) = bias.vb = the
    extraction's VB; a layout drawn with other pieces makes another VB."""
    from pair_audit.library import bias
    from pair_audit.library.sim import Cell
    cell = Cell("cml_buf_1")
    for corner in ("typ", "slow"):
        c = cell.corner(corner)
        r = point(drawn, c["hbt"], c["temp"], c["vcc"])
        assert abs(cell.bias_value("VB", corner) - r["vb"]) <= 1e-4, corner
    c = cell.corner("typ")
    moved = bias.vb(c, gds=damaged) - bias.vb(c)
    assert moved > 0.05, f"VB of the layout with RA2 in 22 pieces moved {moved * 1e3:.1f} mV"


def test_split_pieces_caught(damaged):
    """bias_ra2_split: the kit LVS matches (same summed length), pair-audit bias flags it."""
    from pair_audit.checks.lvs import kit_lvs
    _, _, verdict, _ = kit_lvs(damaged, "cml_bias_1", ROOT / "cells" / "cml_bias_1" / "cml_bias_1.cdl",
                               damaged.parent / "lvs")
    assert verdict == "match"
    res = run_json("--gds", str(damaged), rc=1)
    assert res["dev_hi"] > SPEC["tail_tolerance"], res["dev_hi"]


def test_c01_as_drawn_case_fails():
    """../shared/cases/c-01: the hand schematic with the old layout's pieces (issue 24)."""
    cdl = C01 / "cml_bias_1_as_drawn.cdl"
    assert cdl.is_file(), f"the shared case c-01 is missing: {cdl} (../shared beside the clone)"
    p = run_cli("--schematic", str(cdl))
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr[-2000:]
    m = re.search(r"tail current .* mA: ([-+][\d.]+) % \.\. ([-+][\d.]+) % of", p.stdout)
    assert m, p.stdout[-500:]
    lo, hi = float(m.group(1)), float(m.group(2))
    assert 7.5 <= lo <= 10.5 and 26.5 <= hi <= 30.5, (lo, hi)      # issue 24: +8.8 .. +28.6 %


def test_dc_bench_keeps_the_drawn_pieces(tmp_path):
    """CML.em / CML.headroom / the interface benches simulate the kit LVS's layout
    netlist, which merges series pieces (l summed): pair_audit.checks.cml puts the
    pieces back, each with its heads."""
    from pair_audit.checks.cml import bench_netlist, ckt_from_lvsdb
    from pair_audit.checks.lvs import kit_lvs
    from pair_audit.library.cells import build_cell, load_generator
    gen = load_generator("cml_bias_1")
    gds = build_cell("cml_bias_1", tmp_path)
    cdl = ROOT / "cells" / "cml_bias_1" / "cml_bias_1.cdl"
    _, db, verdict, _ = kit_lvs(gds, "cml_bias_1", cdl, tmp_path / "lvs")
    assert verdict == "match"
    ckt, _ = ckt_from_lvsdb(db, "cml_bias_1", cdl)
    pieces = {d.model: d.pieces for d in ckt.devs if d.is_res and d.pieces > 1}
    assert pieces == {"rsil": gen.RSIL_N * gen.RSIL_STACK, "rppd": 2}, pieces
    text, *_ = bench_netlist(ckt, "cml_bias_1", ["VB", "VCC", "VSS"])
    assert len(re.findall(r"^XR\S+ .* rsil w=", text, re.M)) == gen.RSIL_N * gen.RSIL_STACK


def test_damaged_bias_cell_flagged():
    p = run_cli("--schematic", str(CASES / "bias_rb_short.cdl"))
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr[-2000:]
    last = p.stdout.strip().splitlines()[-1]
    assert "limit +-10 %" in last and "+" in last


def test_bias_bad_input(tmp_path):
    p = run_cli("--schematic", str(CASES / "missing.cdl"))
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "schematic not found" in p.stderr
    p = run_cli("--gds", str(tmp_path / "missing.gds"))
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "GDS not found" in p.stderr

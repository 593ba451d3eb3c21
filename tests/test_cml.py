"""pair-audit cml: CML.pair, CML.bias, CML.headroom, CML.tie on real cells.

Every test runs the real tools: the kit's LVS (netlist walk on its lvsdb),
decks/cml.drc in KLayout, ngspice for the DC operating points. Damaged copies
are recipes in tests/cases/cml_*.py (applied to a project cell built from
source) or hand netlists tests/cases/cml_*.cdl with a spec override
(tests/cases/cml_*.yaml). Each must be flagged by its own check, naming the
device or net, and by no other CML check; every project cell passes all.
"""
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

from pair_audit import cml  # noqa: E402

CML_RULES = ["CML.pair", "CML.bias", "CML.headroom", "CML.headroom.vce_max",
             "CML.headroom.consistency", "CML.tie"]
# project cells with a layout, a schematic and a spec (a cell still being drawn
# by its author is left out until its three files exist)
PROJECT = sorted(p.parent.name for p in (ROOT / "cells").glob("*/layout.py")
                 if (p.parent / f"{p.parent.name}.cdl").is_file() and (p.parent / "spec.yaml").is_file())
LAYOUT_CASES = sorted(p.stem for p in CASES.glob("cml_*.py") if p.stem != "cml_util")
NETLIST_CASES = sorted(p.stem for p in CASES.glob("cml_*.cdl"))


def run_cli(*args, out):
    cmd = [sys.executable, "-m", "pair_audit.cli", "cml", *args, "--out", str(out), "--json"]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT, timeout=900)
    return p


def findings(p):
    assert p.returncode in (0, 1), p.stderr[-2000:]
    data = json.loads(p.stdout[p.stdout.index("{"):])
    by = {}
    for it in data["items"]:
        by.setdefault(it["rule"], []).append(it)
    return data, by


def load_case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def damaged_gds(mod, out_dir):
    from pair_audit.cells import load_generator, new_layout
    ly = new_layout()
    top = load_generator(mod.CELL).build(ly)
    mod.damage(ly, top)
    ly.cleanup()
    out = Path(out_dir) / f"{mod.CELL}.gds"
    ly.write(str(out))
    return out


# ------------------------------------------------------------------------------ project cells

@pytest.mark.parametrize("cell", PROJECT)
def test_project_cell_passes(cell, cell_gds, tmp_path):
    p = run_cli(cell, "--gds", str(cell_gds(cell)), out=tmp_path)
    data, by = findings(p)
    assert not by, f"{cell}: " + "; ".join(f"{r}: {i['text']}" for r, its in by.items() for i in its)
    assert p.returncode == 0
    notes = " ".join(data["notes"])
    assert "pair(s)" in notes and "DC op slow" in notes, notes
    rep = json.loads((Path(data["report"]).with_suffix(".json")).read_text())
    sec = rep["sections"]["cml"]
    assert sec["status"] == "clean"
    assert {r["rule"] for g in sec["groups"] for r in g["rules"]} == set(CML_RULES)


# ------------------------------------------------------------------------------ damaged layouts

@pytest.mark.parametrize("case", LAYOUT_CASES)
def test_layout_case_flagged(case, tmp_path):
    mod = load_case(case)
    gds = damaged_gds(mod, tmp_path)
    p = run_cli(mod.CELL, "--gds", str(gds), out=tmp_path / "runs")
    data, by = findings(p)
    assert p.returncode == 1
    assert mod.RULE in by, f"{case}: {mod.RULE} not flagged; got {list(by)}"
    others = {r for r in by if r != mod.RULE}
    assert not others, f"{case}: unrelated CML checks flagged: " + "; ".join(i["text"] for r in others for i in by[r])
    text = " ".join(i["text"] for i in by[mod.RULE])
    for n in mod.NAMES:
        assert n in text, f"{case}: {n!r} not named in: {text}"
    if getattr(mod, "EXPECT", None):
        assert mod.EXPECT in text
    # the report carries it too
    rep = json.loads(Path(data["report"]).with_suffix(".json").read_text())
    counts = {r["rule"]: r["count"] for g in rep["sections"]["cml"]["groups"] for r in g["rules"]}
    assert counts[mod.RULE] >= 1 and all(counts[r] == 0 for r in others | (set(CML_RULES) - {mod.RULE}))


# ------------------------------------------------------------------------------ hand netlists

@pytest.mark.parametrize("case", NETLIST_CASES)
def test_netlist_case_flagged(case, tmp_path):
    import yaml
    over = yaml.safe_load((CASES / f"{case}.yaml").read_text())
    meta = over.pop("case")
    ov = tmp_path / "override.yaml"
    ov.write_text(yaml.safe_dump(over))
    base = ROOT / "cells" / meta["spec_from"] / "spec.yaml"
    p = run_cli(meta["cell"], "--schematic", str(CASES / f"{case}.cdl"), "--spec", str(base),
                "--spec-override", str(ov), "--no-layout", out=tmp_path / "runs")
    data, by = findings(p)
    assert p.returncode == 1
    assert meta["rule"] in by, f"{case}: {meta['rule']} not flagged; got {list(by)}"
    others = {r for r in by if r != meta["rule"]}
    assert not others, f"{case}: unrelated CML checks flagged: " + "; ".join(i["text"] for r in others for i in by[r])
    text = " ".join(i["text"] for i in by[meta["rule"]])
    for n in meta["names"]:
        assert n in text, f"{case}: {n!r} not named in: {text}"


def test_netlist_case_good_twin_passes(tmp_path):
    """The level-shifted twin of the no-level-shift case passes: the check tells them apart."""
    import yaml
    over = yaml.safe_load((CASES / "cml_two_level_ok.yaml").read_text())
    meta = over.pop("case")
    ov = tmp_path / "override.yaml"
    ov.write_text(yaml.safe_dump(over))
    p = run_cli(meta["cell"], "--schematic", str(CASES / "cml_two_level_ok.net"),
                "--spec", str(ROOT / "cells" / meta["spec_from"] / "spec.yaml"),
                "--spec-override", str(ov), "--no-layout", out=tmp_path / "runs")
    data, by = findings(p)
    assert not by, "; ".join(i["text"] for its in by.values() for i in its)
    assert any("DC op cold" in n for n in data["notes"])


# ------------------------------------------------------------------------------ limits and bad input

@pytest.mark.parametrize("corner", ["typ", "slow", "cold"])
def test_vbe_limits_match_the_models(corner, tmp_path):
    lim = cml.load_limits()
    for i, v in lim["vbe"][corner]:
        got = cml.measure_vbe(corner, i, tmp_path / f"{corner}_{i}")
        assert abs(got - v) < 0.015, f"cml_limits.yaml vbe {corner} {i}: {v}, ngspice says {got:.3f}"


def test_bad_input_one_line(tmp_path):
    p = run_cli("cml_buf_1", "--gds", str(tmp_path / "missing.gds"), out=tmp_path / "runs")
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "layout not found" in p.stderr
    assert not (tmp_path / "runs").exists()

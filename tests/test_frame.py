"""The frame deck (decks/frame.drc) and `pair-audit frame`, on the project's real cells.

Every damaged copy (tests/cases/frame_*.py with a damage() function) must be flagged
by exactly the rule it targets, with every marker of that rule at the damaged place,
and by no other frame rule; every project cell must pass all frame checks.
"""
import importlib.util
import json
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

from pair_audit.checks import frame  # noqa: E402
from pair_audit.library.cells import cell_names  # noqa: E402

RULES = ["FR.h", "FR.w", "FR.vss", "FR.vcc", "FR.bias", "FR.pin", "FR.edge", "FR.grid"]
TOL = 0.02   # um: a marker may stick out of the expected place by this much


def recipes():
    out = []
    for p in sorted(CASES.glob("frame_*.py")):
        spec = importlib.util.spec_from_file_location(p.stem, p)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        if hasattr(mod, "damage"):
            out.append(pytest.param(mod, id=p.stem))
    return out


def run(gds, top, tmp_path, rules=None):
    rep = tmp_path / f"{Path(gds).stem}.lyrdb"
    dt, _ = frame.run_deck(gds, top, rep, rules)
    return frame.read_frame_lyrdb(rep, max_markers=1000), dt


def test_recipes_cover_every_rule():
    targeted = {m.values[0].RULE for m in recipes()}
    assert targeted == set(RULES)
    assert len(recipes()) >= 8


@pytest.mark.parametrize("name", cell_names())
def test_project_cell_passes(name, cell_gds, tmp_path):
    found, dt = run(cell_gds(name), name, tmp_path)
    assert sorted(found) == sorted(RULES), "the deck writes every rule as a category"
    bad = {r: [str(b) for b in f["all"]] for r, f in found.items() if f["count"]}
    assert not bad, f"{name} fails frame checks: {bad}"
    assert all(found[r]["text"].startswith(r + ":") for r in RULES), "each rule has its one-line explanation"
    print(f"frame deck on {name}: {dt:.2f} s")


@pytest.mark.parametrize("recipe", recipes())
def test_damaged_copy_flagged_by_its_rule_only(recipe, cell_gds, tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(cell_gds(recipe.CELL)))
    cell = ly.cell(recipe.CELL)
    where = recipe.damage(ly, cell)
    gds = tmp_path / f"{recipe.CELL}_{recipe.__name__}.gds"
    ly.write(str(gds))
    found, _ = run(gds, recipe.CELL, tmp_path)
    hit = {r: f["count"] for r, f in found.items() if f["count"]}
    assert set(hit) == {recipe.RULE}, f"expected only {recipe.RULE}, got {hit}"
    ok = where.enlarged(TOL, TOL)
    for b in found[recipe.RULE]["all"]:
        assert ok.contains(b.p1) and ok.contains(b.p2), f"{recipe.RULE} marker {b} is not at the damaged place {where}"
    assert any(b.overlaps(where) for b in found[recipe.RULE]["all"]), "a marker lies on the damage"


def test_numbers_come_from_the_rules_file(cell_gds, tmp_path):
    """The same clean cell fails FR.h and FR.w when the rules file says 7.2 um / 0.5 um."""
    rules = json.loads(frame.RULES.read_text())
    rules["cell_height"] = 7.2
    rules["site_width"] = 0.5
    alt = tmp_path / "rules.json"
    alt.write_text(json.dumps(rules))
    name = cell_names()[0]
    found, _ = run(cell_gds(name), name, tmp_path, rules=alt)
    assert found["FR.h"]["count"] and found["FR.w"]["count"]
    assert "7.2 um" in found["FR.h"]["text"] and "0.5 um" in found["FR.w"]["text"]


def test_edge_clearance_is_half_the_kit_space():
    """frame_rules.json edge_clearance (FR.edge, issue 29) lists every routing layer, and
    each space is the installed kit's value: its drc_rules key in the deck's
    sg13g2_tech_default.json and its row in drc/docs/main_rules.md."""
    from pair_audit.kit import pdk_root
    import re
    drc = pdk_root() / "libs.tech" / "klayout" / "tech" / "drc"
    kit = json.loads((drc / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    doc = dict(re.findall(r"^\|(\S+)\s*\|[^|\n]*\|\s*([\d.]+)", (drc / "docs" / "main_rules.md").read_text(), re.M))
    ec = json.loads(frame.RULES.read_text())["edge_clearance"]["layers"]
    assert set(ec) == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
                       "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"}
    for ln, r in ec.items():
        assert r["space"] == float(kit[r["kit_key"]]), f"{ln}: {r} vs kit {r['kit_key']} = {kit[r['kit_key']]}"
        assert r["space"] == float(doc[r["rule"]]), f"{ln}: {r} vs main_rules.md {r['rule']} = {doc.get(r['rule'])}"


def test_deck_bad_input(tmp_path):
    with pytest.raises(frame.InputError, match="input not found"):
        frame.run_deck(tmp_path / "missing.gds", "X", tmp_path / "r.lyrdb")
    bad = tmp_path / "rules.json"
    bad.write_text(json.dumps({"cell_height": 7.56}))
    gds = tmp_path / "empty.gds"
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.create_cell("X")
    ly.write(str(gds))
    with pytest.raises(frame.InputError, match="has no key"):
        frame.run_deck(gds, "X", tmp_path / "r.lyrdb", rules=bad)


def cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "pair_audit.cli", "frame", *map(str, args)],
                          capture_output=True, text=True, cwd=cwd)


def test_cli_reports_and_exit_status(cell_gds, tmp_path):
    import klayout.db as kdb
    import frame_edge
    name = frame_edge.CELL      # the clean run and the damaged run report the same cell
    out = tmp_path / "reports"
    p = cli(cell_gds(name), "--out", out)
    assert p.returncode == 0, p.stderr
    rep = json.loads((out / "latest" / name / "report.json").read_text())
    sec = rep["sections"]["frame"]
    assert sec["status"] == "clean"
    assert sorted(r["rule"] for g in sec["groups"] for r in g["rules"]) == sorted(RULES)
    assert (out / "latest" / name / "frame.lyrdb").is_file()
    first = (out / "latest").resolve()

    # a damaged copy: exit 1, the rule and its marker in JSON and Markdown, new run folder
    ly = kdb.Layout()
    ly.read(str(cell_gds(frame_edge.CELL)))
    where = frame_edge.damage(ly, ly.cell(frame_edge.CELL))
    gds = tmp_path / "edge.gds"
    ly.write(str(gds))
    time.sleep(1.1)
    p = cli(gds, "--out", out)
    assert p.returncode == 1, p.stderr
    second = (out / "latest").resolve()
    assert second != first and (first / name / "report.json").is_file(), "earlier run kept"
    rep = json.loads((second / name / "report.json").read_text())
    rules = {r["rule"]: r for g in rep["sections"]["frame"]["groups"] for r in g["rules"]}
    assert rules["FR.edge"]["count"] == 1 and rules["FR.edge"]["set"] == "frame"
    m = rules["FR.edge"]["markers"][0]
    assert abs(m["x1"] - where.left) < TOL and abs(m["y1"] - where.bottom) < TOL
    md = (second / name / "report.md").read_text()
    assert "FR.edge" in md and "closer to the boundary than half its layer's kit space" in md

    # bad input: one line, exit 2, no report overwritten
    p = cli(tmp_path / "nope.gds", "--out", out)
    assert p.returncode == 2 and "nope.gds" in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert (out / "latest").resolve() == second


def test_cli_merges_into_drc_report(cell_gds, tmp_path):
    """`pair-audit frame --run DIR` adds its section to the reports `pair-audit drc` wrote."""
    name = cell_names()[0]
    out = tmp_path / "reports"
    p = subprocess.run([sys.executable, "-m", "pair_audit.cli", "drc", str(cell_gds(name)), "--out", str(out)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode in (0, 1), p.stderr
    run_dir = (out / "latest").resolve()
    p = cli(cell_gds(name), "--run", run_dir)
    assert p.returncode == 0, p.stderr
    rep = json.loads((run_dir / name / "report.json").read_text())
    assert {"drc", "frame"} <= set(rep["sections"])
    md = (run_dir / name / "report.md").read_text()
    assert "Kit DRC" in md and "Frame deck" in md

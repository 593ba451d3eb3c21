"""pair-audit cml: CML.pair, CML.bias, CML.headroom, CML.tie on real cells.

Every test runs the real tools: the kit's LVS (netlist walk on its lvsdb),
decks/cml.drc in KLayout, ngspice for the DC operating points. Damaged copies
are recipes in tests/cases/cml_*.py (applied to a project cell built from
source) or hand netlists tests/cases/cml_*.cdl with a spec override
(tests/cases/cml_*.yaml). Each must be flagged by its own check, naming the
device or net, and by no other CML check; every project cell passes all.
"""
import argparse
import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

from pair_audit.checks import cml  # noqa: E402

CML_RULES = ["CML.pair", "CML.bias", "CML.headroom", "CML.headroom.vce_max",
             "CML.headroom.consistency", "CML.tie", "CML.em"]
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
    from pair_audit.library.cells import load_generator, new_layout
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
    p = run_cli(str(cell_gds(cell)), "--cell", cell, out=tmp_path)
    data, by = findings(p)
    assert not by, f"{cell}: " + "; ".join(f"{r}: {i['text']}" for r, its in by.items() for i in its)
    assert p.returncode == 0
    notes = " ".join(data["notes"])
    rep = json.loads((Path(data["report"]).with_suffix(".json")).read_text())
    sec = rep["sections"]["cml"]
    if data["status"] == "n/a":
        # a fill cell: nothing to check, and the report says so (not "all CML checks pass")
        assert "schematic has no devices" in notes and sec["status"] == "n/a", notes
        assert (ROOT / "cells" / cell / "spec.yaml").read_text().count("kind: fill") == 1
        return
    spec = yaml.safe_load((ROOT / "cells" / cell / "spec.yaml").read_text())
    if spec.get("kind") == "bias":              # the bias cell: CML.em over its grid, feeding its load
        assert "CML.em: 27 points x 1 input states; VB this bias cell feeding 16 x" in notes, notes
    else:
        assert "DC op slow" in notes and "DC op cold" in notes, notes
        # an analytic stack per pair, or (a pair on MOS loads: cml2cmos_1) the note why not
        assert "stack " in notes and ("needs:" in notes or "no analytic figure" in notes), notes
        assert "CML.em: 27 points" in notes, notes
    assert sec["status"] == "clean"
    assert {r["rule"] for g in sec["groups"] for r in g["rules"]} == set(CML_RULES)


# ------------------------------------------------------------------------------ damaged layouts

_BASE = {}


def base_findings(cell, gds, out):
    """The undamaged cell's findings per rule (texts): a damaged copy may add
    findings only under its own rule. (Every project cell is meant to have none;
    test_project_cell_passes says so separately.)"""
    if cell not in _BASE:
        _, by = findings(run_cli(str(gds), "--cell", cell, out=out))
        _BASE[cell] = {r: {i["text"] for i in its} for r, its in by.items()}
    return _BASE[cell]


@pytest.mark.parametrize("case", LAYOUT_CASES)
def test_layout_case_flagged(case, tmp_path, cell_gds):
    mod = load_case(case)
    gds = damaged_gds(mod, tmp_path)
    p = run_cli(str(gds), "--cell", mod.CELL, out=tmp_path / "runs")
    data, by = findings(p)
    assert p.returncode == 1
    assert mod.RULE in by, f"{case}: {mod.RULE} not flagged; got {list(by)}"
    base = base_findings(mod.CELL, cell_gds(mod.CELL), tmp_path / "base")
    new = {r: {i["text"] for i in its} - base.get(r, set()) for r, its in by.items()}
    assert new[mod.RULE], f"{case}: {mod.RULE} flags nothing the undamaged cell does not"
    others = {r for r, t in new.items() if t and r != mod.RULE}
    assert not others, f"{case}: unrelated CML checks flagged: " + "; ".join(t for r in others for t in new[r])
    text = " ".join(new[mod.RULE])
    for n in mod.NAMES:
        assert n in text, f"{case}: {n!r} not named in: {text}"
    if getattr(mod, "EXPECT", None):
        assert mod.EXPECT in text
    # the report carries it too
    rep = json.loads(Path(data["report"]).with_suffix(".json").read_text())
    counts = {r["rule"]: r["count"] for g in rep["sections"]["cml"]["groups"] for r in g["rules"]}
    assert counts[mod.RULE] >= len(by[mod.RULE])


# ------------------------------------------------------------------------------ hand netlists

@pytest.mark.parametrize("case", NETLIST_CASES)
def test_netlist_case_flagged(case, tmp_path):
    import yaml
    over = yaml.safe_load((CASES / f"{case}.yaml").read_text())
    meta = over.pop("case")
    ov = tmp_path / "override.yaml"
    ov.write_text(yaml.safe_dump(over or {}))
    base = ROOT / "cells" / meta["spec_from"] / "spec.yaml"
    p = run_cli("--cell", meta["cell"], "--schematic", str(CASES / f"{case}.cdl"), "--spec", str(base),
                "--spec-override", str(ov), "--no-layout", out=tmp_path / "runs")
    data, by = findings(p)
    assert p.returncode == 1
    assert meta["rule"] in by, f"{case}: {meta['rule']} not flagged; got {list(by)}"
    # CML.headroom.vce_max is the headroom check's own over-voltage error (a
    # stack that is wrong often over-stresses another HBT); consistency is not
    # meta "also": checks that see the same fault from their side (CML.em checks
    # the VCE window at every corner too, so a stack without headroom fails it)
    others = {r for r in by if not (r == meta["rule"] or r == meta["rule"] + ".vce_max" or r in meta.get("also", ()))}
    assert not others, f"{case}: unrelated CML checks flagged: " + "; ".join(i["text"] for r in others for i in by[r])
    text = " ".join(i["text"] for i in by[meta["rule"]])
    for n in meta["names"]:
        assert n in text, f"{case}: {n!r} not named in: {text}"


# ------------------------------------------------------------------------------ limits and bad input

@pytest.mark.parametrize("corner", ["typ", "slow", "cold", "fast"])
def test_vbe_limits_match_the_models(corner, tmp_path):
    lim = cml.load_limits()
    for i, v in lim["vbe"][corner]:
        got = cml.measure_vbe(corner, i, tmp_path / f"{corner}_{i}")
        assert abs(got - v) < 0.015, f"cml_limits.yaml vbe {corner} {i}: {v}, ngspice says {got:.3f}"


def test_bad_input_one_line(tmp_path):
    p = run_cli(str(tmp_path / "missing.gds"), "--cell", "cml_buf_1", out=tmp_path / "runs")
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "missing.gds: no such file" in p.stderr
    assert not (tmp_path / "runs").exists()


# ------------------------------------------------------------------------------ small drawn pair

def draw_small_pair(ly, mirror_q2=False):
    """Two npn13G2, 12 um apart, with the same local wiring after translation:
    emitter Metal2 down to a TAIL bus, collector Via1 + Metal2 stub at the left end
    of the collector bar. mirror_q2 puts Q2's stub at the right end (its contact
    on the other side): Q2 equals Q1 only after a mirror."""
    import klayout.db as kdb
    top = ly.create_cell("cml_small_pair")
    m1, m2, v1 = ly.layer(8, 0), ly.layer(10, 0), ly.layer(19, 0)
    t1, t2 = ly.layer(8, 25), ly.layer(10, 25)
    for k, x in enumerate((0.0, 12.0), 1):
        c = ly.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
        top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(kdb.DVector(x, 0))))
        top.shapes(m2).insert(kdb.DBox(x - 0.25, -4.8, x + 0.25, 0.0))        # emitter drop
        sx = -0.775 if not (mirror_q2 and k == 2) else 0.775                    # collector contact
        top.shapes(v1).insert(kdb.DBox(x + sx - 0.095, 1.035, x + sx + 0.095, 1.225))
        top.shapes(m2).insert(kdb.DBox(x + sx - 0.145, 0.985, x + sx + 0.145, 4.5))
        top.shapes(t2).insert(kdb.DText(f"C{k}", kdb.DTrans(kdb.DVector(x + sx, 4.3))))
        top.shapes(t1).insert(kdb.DText(f"B{k}", kdb.DTrans(kdb.DVector(x, -1.14))))
    top.shapes(m2).insert(kdb.DBox(-0.25, -5.3, 12.25, -4.8))                 # TAIL bus
    top.shapes(t2).insert(kdb.DText("TAIL", kdb.DTrans(kdb.DVector(6.0, -5.05))))
    return top


@pytest.mark.parametrize("mirror", [False, True])
def test_small_pair_mirrored(mirror, tmp_path):
    from pair_audit.library.cells import flatten_pcells, new_layout
    from pair_audit.checks.lvs import kit_lvs
    ly = new_layout()
    top = draw_small_pair(ly, mirror)
    flatten_pcells(ly, top)
    gds = tmp_path / "cml_small_pair.gds"
    ly.write(str(gds))
    _, lvsdb, verdict, _ = kit_lvs(gds, "cml_small_pair", CASES / "cml_small_pair.cir", tmp_path / "lvs")
    assert lvsdb is not None
    ckt, _ = cml.ckt_from_lvsdb(lvsdb, "cml_small_pair")
    topo = cml.topology(ckt)
    assert [(p.a.name, p.b.name) for p in topo.pairs] in ([("Q1", "Q2")], [("Q2", "Q1")])
    items, info = cml.check_pair(topo, cml.LayoutData(gds, "cml_small_pair"), cml.load_limits())
    if not mirror:
        assert not items, [i.text for i in items]
        assert "layout equal" in info[0]
    else:
        assert len(items) == 1 and "mirrored" in items[0].text and "Q1" in items[0].text and "Q2" in items[0].text
        assert items[0].where, "markers"


# ------------------------------------------------------------------------------ DC operating points (issue 28)

SHARED_C02 = ROOT.parent / "shared" / "cases" / "c-02" / "my_buf.cdl"
C02_ARGS = ["--no-layout", "--cell", "my_buf", "--schematic", str(SHARED_C02), "--supply", "VCC=3.3:3.0"]


def c02():
    # ../shared beside the repository root: missing is a failure, not a skip
    assert SHARED_C02.is_file(), f"{SHARED_C02}: the shared case c-02 is missing (../shared beside the repo root)"
    return SHARED_C02


@pytest.mark.parametrize("vb", ["1.55", "1.58", "1.60", "1.62"])
def test_c02_correct_buffer_passes(vb, tmp_path):
    """../shared/cases/c-02: cml_buf_1's circuit under other names, the issue's command.
    At VB 1.60 V ngspice's plain solve of slow state 0 fails here (NaN on a thermal
    node, pair_audit/checks/dcop.py); a correct circuit gives exit 0 and no finding,
    with every corner's operating point found."""
    c02()
    p = run_cli(*C02_ARGS, "--bias", f"VB={vb}", out=tmp_path)
    data, by = findings(p)
    assert p.returncode == 0 and not by, "; ".join(i["text"] for its in by.values() for i in its)
    assert sorted(data["vce"]) == ["cold", "slow", "typ"], data["vce"]
    if vb == "1.60":
        # the independent reference at slow: Q3 collector 1.336 V, emitter 0.823 V
        assert abs(data["vce"]["slow"]["Q3"][0] - (1.336 - 0.823)) < 0.003, data["vce"]["slow"]


def test_c02_every_corner_solved_over_vb(tmp_path):
    """The headroom bench on c-02 at typ, slow, cold and fast (VCC 3.3/3.0/3.6 V) for
    VB 1.45..1.75 V in 10 mV steps, tail current and swing worked out as the command
    does: an operating point at every corner and input state (measured: the plain
    solve misses one slow state at VB 1.48 and one at 1.60 V; both re-solved)."""
    spec0, _ = cml.apply_options({}, argparse.Namespace(supply=["VCC=3.3:3.0:3.6"], bias=[], tail_current=None,
                                                       output_load=None))
    ckt = cml.ckt_from_cdl(c02(), "my_buf")
    topo = cml.topology(ckt, spec0)
    lim = cml.load_limits()
    ports = ["A_P", "A_N", "Z_P", "Z_N", "VB", "VCC", "VSS"]
    unsolved, resolved = [], []
    for k in range(31):
        vb = round(1.45 + 0.01 * k, 2)
        spec = cml.merge_spec(spec0, {"bias": {"VB": vb}})
        itail, _ = cml.estimate_tail_current(topo, spec, lim)     # as the command works them out
        spec = dict(spec, tail_current=itail, swing=itail * min(cml._res_ohm(r) for rs in topo.loads.values() for r in rs))
        plan = cml.bench_plan(topo, spec, ports, lim)
        text, bports, names, hbts = cml.bench_netlist(ckt, cml.BENCH_SUBCKT, ports)
        table = cml.corner_table(spec)
        assert "fast" in table
        res, errors, notes = cml.run_op(text, cml.BENCH_SUBCKT, spec, table, lim, ["typ", "slow", "cold", "fast"],
                                        tmp_path / f"vb{vb}", (bports, names, hbts, plan))
        unsolved += [f"VB {vb}: {e}" for e in errors]
        resolved += [f"VB {vb}: {n}" for n in notes]
        assert errors or sorted(res) == ["cold", "fast", "slow", "typ"]
    assert not unsolved, unsolved
    print(f"{len(resolved)} corner(s) with states re-solved: {resolved}")


def test_continuation_reads_the_corner_temperature(tmp_path):
    """A temperature continuation (pair_audit/checks/dcop.py) gives the plain solve's
    numbers at the corner's temperature, not its 25 C start: every state of a deck
    that converges plainly, solved again by it (CML.headroom at slow and cold; CML.em
    at 125 C and -40 C, whose resistor currents and Ic are read the same way)."""
    from pair_audit.checks import dcop
    p = run_cli(*C02_ARGS, "--bias", "VB=1.55", out=tmp_path / "runs")
    data, by = findings(p)
    assert p.returncode == 0
    work = Path(data["report"]).parent / "cml"
    num = r"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?"

    def lines(text, marker):
        return {m.group(1): [float(x) for x in m.group(2).split()]
                for m in re.finditer(rf"^({marker} \S+ \S+) ((?:{num} ?)+)\s*$", text, re.M)}
    checked = 0
    for deck, marker in [(work / "op" / "op_slow.cir", "VCE"), (work / "op" / "op_cold.cir", "VCE"),
                         (work / "em" / "em_slow.cir", "EM[RQ]"), (work / "em" / "em_typ.cir", "EM[RQ]")]:
        plain = lines(deck.with_suffix(".log").read_text(), marker)
        head, ops = dcop.deck_ops(deck.read_text())
        pick = [i for i, (st, _) in enumerate(ops) if deck.stem.startswith("op") or
                any(s in st for s in ("option temp=125", "option temp=-40"))][:4]
        assert pick and all(dcop._temperature(head, ops[i][0]) != dcop.CONT_FROM for i in pick)
        for i in pick:
            lines_i = dcop.method_lines("temperature continuation", head, *ops[i])
            path = tmp_path / f"{deck.stem}_{i}.cir"
            path.write_text(head + "\n".join([".control", *ops[i][0], *lines_i, "quit", ".endc", ".end", ""]))
            (tmp_path / ".spiceinit").write_text((deck.parent / ".spiceinit").read_text())
            for f in ("cell.sp", "cells.sp"):
                if (deck.parent / f).is_file():
                    (tmp_path / f).write_text((deck.parent / f).read_text())
            out, _ = dcop.ngspice(path, 600)
            got = lines(out, marker)
            assert got, f"{path}: no lines"
            for k, v in got.items():
                assert len(v) == len(plain[k]) and all(abs(a - b) <= 2e-5 + 1e-3 * abs(b) for a, b in zip(v, plain[k])), \
                    f"{deck.name} op {i} {k}: continuation {v}, plain {plain[k]}"
                checked += 1
    assert checked > 20


SHIM = '''#!{python}
# ngspice that gives no answer for some operating points (PA_DROP: lines of the
# decks PA_DECK matches are dropped, as a failed solve prints none); else the real one
import os, re, subprocess, sys
p = subprocess.run([{real!r}, *sys.argv[1:]], capture_output=True, text=True)
out = p.stdout
if re.search(os.environ["PA_DECK"], os.path.basename(sys.argv[-1])):
    out = "".join(l for l in out.splitlines(True) if not re.search(os.environ["PA_DROP"], l))
sys.stdout.write(out)
sys.stderr.write(p.stderr)
sys.exit(p.returncode)
'''


def test_no_operating_point_is_an_error_not_a_finding(tmp_path):
    """An operating point that ngspice finds by none of the methods (here: its answer
    dropped from every run, plain and re-solves) is an error of the tool: exit 2, one
    line on stderr per bench naming it, the corner and the log; the report is kept and
    says what did not run; no CML.headroom.consistency or CML.em finding."""
    import os
    import shutil
    shim = tmp_path / "bin" / "ngspice"
    shim.parent.mkdir()
    shim.write_text(SHIM.format(python=sys.executable, real=shutil.which("ngspice")))
    shim.chmod(0o755)
    env = dict(os.environ, PATH=f"{shim.parent}:{os.environ['PATH']}", PA_DECK=r"^(op_slow|em_typ)",
               PA_DROP=r"^(VCE 0 |EM[RQ] typ/125C/3\.3V\|1 )")
    cmd = [sys.executable, "-m", "pair_audit.cli", "cml", *C02_ARGS, "--bias", "VB=1.55", "--out",
           str(tmp_path / "runs"), "--json"]
    c02()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT, timeout=900, env=env)
    assert p.returncode == 2, p.stderr
    err = p.stderr.strip().splitlines()
    assert len(err) == 2 and all(e.startswith("pair-audit cml: error: ") for e in err), err
    assert "CML.headroom: DC operating point not run at slow (hbt_wcs/res_wcs, 125 C, VCC 3.0 V)" in err[0], err
    assert "input state 0 (of 2; tried: " in err[0] and err[0].endswith("op_slow.log"), err
    assert "CML.em: DC operating point not run at 1 of " in err[1] and "typ/125C/3.3V input state 1" in err[1], err
    assert err[1].endswith("em_typ.log")
    data = json.loads(p.stdout[p.stdout.index("{"):])
    assert data["items"] == [] and data["status"] == "error", (data["status"], data["items"])
    assert sorted(data["vce"]) == ["cold", "typ"]
    report = Path(data["report"])
    text = report.read_text()
    assert "not run: CML.headroom (DC operating point), CML.em (DC operating point)" in text
    op = report.parent / "cml" / "op"
    assert (op / "op_slow_op0_m1.cir").is_file() and (op / "op_slow_op0_m2.cir").is_file()   # both methods tried

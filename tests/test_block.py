"""The CML block (flow/block.v): OpenROAD places and routes it on DHSite rows,
KLayout streams the merged GDS, the kit DRC (--no_density) and LVS run on it,
and the placed design passes the row-parity and power-via checks. Damaged
placements (tests/cases/block_*.py) are caught by those checks.

One flow run per session, as `make block` runs it (the block's entry of
block.BLOCKS, pair symmetry included: about 2.5 minutes on 2 cores); the tests read
its results, and lib/reports/block.md must be the report of that run (issue 30)."""
import importlib.util
import os
import re
from pathlib import Path

import pytest

from pair_audit.library import block, blockspec
from conftest import block_report_cases, check_report_damage, run_once

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load_case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="session")
def flow(tmp_path_factory, worker_id):
    """One flow run shared by every xdist worker (conftest.run_once)."""
    import json
    b = block.BLOCKS["block"]
    out = run_once(tmp_path_factory, worker_id, "block_flow",
                   lambda d: block.run_flow(b["verilog"], d, rows=b["rows"], util=b["util"], plan=b["plan"],
                                            sdc=b["sdc"], parasitics=b.get("parasitics", False), symmetry=True))
    res = json.loads((out / "result.json").read_text())
    res["lef_text"] = (out / "pair_audit.lef").read_text()
    res["placed"] = (out / "placed.def").read_text()
    res["routed"] = (out / "routed.def").read_text()
    return res


# cells that are in no block of flow/ for a reason in lib/reports/unmet.md
# (the row's id): a test may skip only citing such a row
NOT_IN_A_BLOCK = {}


def test_block_uses_every_cell(flow):
    """Every logic and fill cell of the library is used by some block of flow/
    (the BLOCKS table: flow/block.v, flow/prbs.v, flow/mixed.v)."""
    from pair_audit.library.cells import cell_names
    assert flow["logic_cells"] == len(block.parse_verilog(block.FLOW_DIR / "block.v")["instances"])
    used = set(flow["cells"])          # this block's logic cells and the fill cells placed in it
    for name, b in block.BLOCKS.items():
        used |= {m for m, _, _ in block.parse_verilog(b["verilog"])["instances"]}
    missing = set(cell_names()) - used
    # every cell in some block (the bias and interface cells in flow/mixed.v), but
    # the ones in NOT_IN_A_BLOCK, whose unmet row says why
    assert not missing - set(NOT_IN_A_BLOCK), f"cells in no block of flow/: {sorted(missing - set(NOT_IN_A_BLOCK))}"
    # a cell listed as not in a block that is in one now: the entry is stale
    assert not set(NOT_IN_A_BLOCK) & used, f"in a block now, drop from NOT_IN_A_BLOCK: {set(NOT_IN_A_BLOCK) & used}"
    if missing:
        ids = sorted({NOT_IN_A_BLOCK[c] for c in missing})
        pytest.skip(f"unmet: {', unmet: '.join(ids)} ({', '.join(sorted(missing))} not in a block yet)")


def test_rows_are_dhsite_only(flow):
    d = block.parse_def(flow["routed"])
    assert d["rows"] and {r["site"] for r in d["rows"]} == {"DHSite"}
    # R0 / MX alternate from the bottom
    rows = sorted(d["rows"], key=lambda r: r["y"])
    assert [r["orient"] for r in rows] == ["N" if i % 2 == 0 else "FS" for i in range(len(rows))]


def test_row_parity_clean(flow):
    assert flow["row_parity"] == []


def test_power_vias_clean(flow):
    assert flow["power_vias"] == []


def test_grid_has_no_followpin_at_mid_height(flow):
    """VSS Metal1 only at row boundaries, VCC Metal3 only at mid-height: no
    Metal1 or Metal2 grid shape runs along a row's mid-height."""
    d = block.parse_def(flow["routed"])
    rows = {r["y"] for r in d["rows"]}
    for net, layer, (x1, y1, x2, y2), kind in block.pdn_shapes(d):
        if kind != "stripe" or y2 - y1 > x2 - x1:
            continue
        yc = (y1 + y2) // 2
        if layer == "Metal1":
            assert net == "VSS" and (yc in rows or yc - 7560 in rows), (net, layer, yc)
        elif layer == "Metal2":
            pytest.fail(f"horizontal Metal2 grid stripe at y = {yc}")
        elif layer == "Metal3":
            assert net == "VCC" and yc - 3780 in rows, (net, layer, yc)


def test_router_clean(flow):
    assert flow["route_drc"] == 0
    assert flow["openroad_errors"] == []


def test_merged_gds_kit_drc_zero(flow):
    assert flow["drc_errors"] == 0, flow["drc_by_rule"]


def test_merged_gds_kit_lvs_match(flow):
    assert flow["lvs_match"], flow.get("lvs_log_tail")


def test_cell_off_row_caught(flow):
    case = load_case("block_cell_off_row")
    bad, inst = case.damage(flow["placed"])
    problems = block.check_row_parity(bad, flow["lef_text"])
    assert problems and any(p.startswith(inst + " ") for p in problems), problems
    assert all(p.startswith(inst + " ") for p in problems), problems


def test_via_on_pin_caught(flow):
    case = load_case("block_via_on_pin")
    bad, where = case.damage(flow["routed"], flow["lef_text"])
    problems = block.check_power_vias(bad, flow["lef_text"])
    assert problems and all("VSS grid" in p for p in problems), problems
    assert any(where in p for p in problems), problems


def test_schematic_has_every_instance(flow, tmp_path):
    v = block.parse_verilog(block.FLOW_DIR / "block.v")
    cdl = block.block_schematic(block.FLOW_DIR / "block.v", tmp_path / "b.cdl").read_text()
    for master, name, _ in v["instances"]:
        assert f"\nX{name} " in cdl and cdl.count(f".SUBCKT {master} ") == 1


def test_bad_verilog_is_one_line_error(tmp_path):
    import subprocess
    import sys
    bad = tmp_path / "bad.v"
    bad.write_text("module m (A); input A; cml_nosuch_1 u (.A(A)); endmodule\n")
    r = subprocess.run([sys.executable, "-m", "pair_audit.library.block", "--verilog", str(bad), "--out", str(tmp_path / "o")],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2, r.stdout + r.stderr
    assert len(r.stderr.strip().splitlines()) == 1 and "error" in r.stderr


def test_sta_both_corners_no_warnings(tmp_path):
    """OpenSTA reads both Liberty corners, flow/block.v and flow/block.sdc:
    no warnings (missing cells, pins, arcs, unclocked or unconstrained pins),
    and a reported path with a slack at each corner; the block meets its stated
    clock (flow/block.sdc) at both corners: no negative slack."""
    typ, slow = block.liberty_files()
    if not (typ.is_file() and slow.is_file()):
        pytest.skip(f"Liberty files not generated yet: {typ.name}, {slow.name}")
    r = block.run_sta(out_dir=tmp_path)
    assert r["done"] and r["returncode"] == 0, r["log"]
    assert r["errors"] == [] and r["warnings"] == [], r["warnings"] + r["errors"]
    for corner in ("typ", "slow"):
        assert r["slack"][corner], f"no path reported at {corner}"
        assert min(r["slack"][corner]) >= 0.0, f"{corner}: worst slack {min(r['slack'][corner])} ps"


def test_sta_catches_missing_arc(tmp_path):
    """The same check fails when a cell's arcs are missing (tests/cases/lib_arcs_removed.py)."""
    typ, slow = block.liberty_files()
    if not (typ.is_file() and slow.is_file()):
        pytest.skip(f"Liberty files not generated yet: {typ.name}, {slow.name}")
    case = load_case("lib_arcs_removed")
    damaged = tmp_path / "damaged_typ.lib"
    damaged.write_text(case.damage(typ.read_text()))
    r = block.run_sta(libs=(damaged, slow), out_dir=tmp_path / "sta")
    assert any(case.CELL in w for w in r["warnings"]), r["warnings"]


def test_grid_ties_every_rail(flow):
    """Every VSS Metal1 rail reaches a VSS Metal4 strap through a full
    Via1-Via2-Via3 stack, and every VCC Metal3 rail a VCC strap through Via3."""
    d = block.parse_def(flow["routed"])
    shapes = block.pdn_shapes(d)

    def inside(r, o):
        return o[0] <= r[0] and o[1] <= r[1] and r[2] <= o[2] and r[3] <= o[3]
    straps = {net: [r for n, l, r, k in shapes if n == net and l == "Metal4" and k == "stripe"] for net in ("VSS", "VCC")}
    assert straps["VSS"] and straps["VCC"]
    for net, rail_layer, cuts in (("VSS", "Metal1", ("Via1", "Via2", "Via3")), ("VCC", "Metal3", ("Via3",))):
        rails = [r for n, l, r, k in shapes if n == net and l == rail_layer and k == "stripe"]
        assert rails
        for rail in rails:
            tied = False
            for strap in straps[net]:
                x = (strap[0] + strap[2]) // 2
                col = (strap[0], rail[1], strap[2], rail[3])
                if not (strap[1] <= rail[1] and rail[3] <= strap[3] and rail[0] <= x <= rail[2]):
                    continue
                if all(any(n == net and l == c and inside(r, col) for n, l, r, k in shapes) for c in cuts):
                    tied = True
                    break
            assert tied, f"{net} rail {rail} not tied to a strap"


def test_case_only_net_names_are_bad_input(tmp_path):
    """x_p and X_P are two nets in Verilog but one in the CDL schematic (SPICE
    names are case-insensitive): refused before anything runs."""
    bad = tmp_path / "case.v"
    bad.write_text("module m (X_P, X_N, VB, VCC, VSS); output X_P, X_N; input VB; inout VCC, VSS;\n"
                   "  wire x_p, x_n;\n"
                   "  cml_buf_1 u (.A_P(x_p), .A_N(x_n), .Z_P(X_P), .Z_N(X_N), .VB(VB), .VCC(VCC), .VSS(VSS));\n"
                   "endmodule\n")
    with pytest.raises(block.InputError, match="differ only in case"):
        block.parse_verilog(bad)


def _plan(tmp_path, plan=block.PLACE_PLAN):
    """The plan placed as run_flow places it (its rows, core width, strap pitch and
    pair_routes' strap clearance)."""
    import yaml
    from pair_audit.library.lef import LEF_FILE
    lef_text = LEF_FILE.read_text()
    py = yaml.safe_load(Path(plan).read_text()) or {}
    rows = len(py.get("rows") or []) or 3
    cw, ch, _ = block.floorplan(block.FLOW_DIR / "block.v", lef_text, rows, 0.6)
    if py.get("core_width"):
        cw = round(round(float(py["core_width"]) / 0.48) * 0.48, 3)
    straps = block.strap_centres(cw, mx=4.8, off=2.0, pitch=float(py.get("strap_pitch", 24.0)), width=1.2, spacing=2.4)
    opt = py.get("pair_routes") if isinstance(py.get("pair_routes"), dict) else {}
    clear = max(1.6, float(opt.get("strap_clear", 1.6)))
    return block.plan_placement(block.FLOW_DIR / "block.v", lef_text, plan, (cw, ch), (4.8, 7.56), rows,
                                straps=straps, strap_clear=clear), lef_text, straps


def test_pair_aware_plan(tmp_path):
    """flow/block_place.yaml: every port pair's two pins are mirror images about
    the axis of the cell pins they drive (within half a site), on the same edge,
    the cell pins 1.6 um clear of the Metal4 straps; each stacked follower's input pins share its
    buffer's output axis, P over P; no two cells overlap."""
    pl, lef_text, straps = _plan(tmp_path)
    macros = block.parse_lef_macros(lef_text)
    v = block.parse_verilog(block.FLOW_DIR / "block.v")
    insts = {n: (m, pins) for m, n, pins in v["instances"]}

    def pin_x(inst, pin):
        x, y, o = pl["cells"][inst]
        m = macros[insts[inst][0]]
        c = block._pin_centre(m, pin)[0]
        return x + (m["size"][0] - c if o in ("FN", "S") else c)

    for base in ("A", "B", "CK", "X", "Z"):
        (xp, ep), (xn, en) = pl["pins"][base + "_P"], pl["pins"][base + "_N"]
        assert ep == en
        hit = {net: (n, q) for n, (m, pins) in insts.items() for q, net in pins.items() if net in (base + "_P", base + "_N")}
        cp, cn = pin_x(*hit[base + "_P"]), pin_x(*hit[base + "_N"])
        assert abs((xp + xn) / 2 - (cp + cn) / 2) <= 0.24, base
        assert abs(abs(xp - xn) - abs(cp - cn)) <= 0.48, base
        assert min(abs(x - s) for x in (cp, cn) for s in straps) >= 1.6, base
        assert min(abs(x - s) for x in (xp, xn) for s in straps) >= 1.2, base   # pins on the 0.42 grid
    for ef, buf, net in (("u_efx", "u_obx", "x1"), ("u_efq", "u_obq", "q1")):
        ax_buf = (pin_x(buf, "Z_P") + pin_x(buf, "Z_N")) / 2
        ax_ef = (pin_x(ef, "A_P") + pin_x(ef, "A_N")) / 2
        assert abs(ax_buf - ax_ef) <= 0.24
        assert (pin_x(buf, "Z_P") > pin_x(buf, "Z_N")) == (pin_x(ef, "A_P") > pin_x(ef, "A_N"))
    spans = {}
    for n, (x, y, o) in pl["cells"].items():
        spans.setdefault(y, []).append((x, x + macros[insts[n][0]]["size"][0]))
    for row in spans.values():
        row.sort()
        assert all(b[0] >= a[1] - 1e-6 for a, b in zip(row, row[1:]))


def test_plan_errors(tmp_path):
    """A plan naming a cell that is not in the Verilog, or leaving one out, is an InputError."""
    bad = tmp_path / "p.yaml"
    bad.write_text("rows:\n  - [u_ina, u_nope]\n")
    with pytest.raises(block.InputError, match="u_nope"):
        _plan(tmp_path, bad)
    bad.write_text("rows:\n  - [u_ina]\n")
    with pytest.raises(block.InputError, match="without a row"):
        _plan(tmp_path, bad)


def test_pair_routes(flow):
    """flow/block_place.yaml's pair_routes: every pair the pair router drew is a special
    net (USE SIGNAL) of the routed DEF with its P and N wire of one length, on the
    cells' pins of that net; a pair it left (keep_going) is an ordinary routed net."""
    from pair_audit.library.pairroute import pair_list
    rep = flow.get("pair_routes")
    assert rep, "the block's plan draws its pairs with the pair router"
    d = block.parse_def(flow["routed"])
    special = {s["net"] for s in d["special"]}
    nets_sect = flow["routed"].split("\nNETS ", 1)[1].split("\nEND NETS", 1)[0]
    routed = set(re.findall(r"^\s*-\s+(\S+)", nets_sect, re.M))
    drawn = {r["pair"]: r for r in rep if "pair" in r and "length_nm" in r}
    left = {r["pair"] for r in rep if "pair" in r and "error" in r}
    pairs = {f"{p}/{n}" for p, n in pair_list(block.FLOW_DIR / "block.v")}
    assert set(drawn) | left == pairs and not set(drawn) & left
    assert len(drawn) >= len(pairs) - 2, f"left to the router: {sorted(left)}"
    for name, r in drawn.items():
        p, n = name.split("/")
        assert r["length_nm"][0] == r["length_nm"][1] > 0, name
        assert {p, n} <= special and d["use"][p] == d["use"][n] == "SIGNAL", name
        assert not {p, n} & routed, name
    for name in left:
        assert set(name.split("/")) <= routed, name
    # the power grid checks see the grid only
    assert {net for net, *_ in block.pdn_shapes(d)} == {"VCC", "VSS"}


@pytest.fixture(scope="session")
def regenerated(flow, tmp_path_factory):
    """lib/reports/block.md as the session's flow run writes it (block.write_report)."""
    return block.write_report(flow, tmp_path_factory.mktemp("block_report") / "block.md").read_text()


def test_committed_report_matches_run(regenerated):
    """lib/reports/block.md is the report of this run (`make block` writes it): every
    line and every figure in it equal, the wall times aside. Exact: two runs of the
    flow (pair symmetry included) gave the same report to the last digit, and the same
    as the committed one (issue 30)."""
    diffs = blockspec.compare_reports(block.BLOCKS["block"]["report"].read_text(), regenerated)
    assert not diffs, "lib/reports/block.md differs from the run (regenerate: make block):\n" + "\n".join(diffs)


@pytest.mark.parametrize("case", block_report_cases("test_block.py"), ids=lambda m: m.__name__)
def test_damaged_report_caught(case, regenerated):
    check_report_damage(case, regenerated)

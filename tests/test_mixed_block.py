"""The mixed block (flow/mixed.v, issue 17): kit CMOS cells (a 4-bit LFSR and a
capture flip-flop, sg13g2_stdcell) drive a CML path through cmos2cml_1 -> cml_buf_1
-> cml2cmos_1, VB from cml_bias_1 on the block (no VB port), CoreSite rows above a
DHSite row in one floorplan. OpenROAD places and routes it (flow/pnr.tcl with
flow/mixed_power.tcl), KLayout merges our GDS and the kit's, the kit DRC
(--no_density) and LVS (run_lvs.py, deep mode) run on it, and OpenSTA times it with
both libraries (ours and the kit's sg13g2_stdcell) at typ and slow.

One flow run per session (about 4 minutes on 2 cores), as `make block` runs it
(`pair-audit block --block mixed --report`); lib/reports/mixed_block.md must be the
report of that run (issue 30)."""
import importlib.util
import json
from pathlib import Path

import pytest

from pair_audit.library import block, blockspec
from conftest import block_report_cases, check_report_damage, run_once

ROOT = Path(__file__).resolve().parent.parent
MIXED = block.FLOW_DIR / "mixed.v"


@pytest.fixture(scope="session")
def mixed(tmp_path_factory, worker_id):
    b = block.BLOCKS["mixed"]
    out = run_once(tmp_path_factory, worker_id, "mixed_flow",
                   lambda d: block.run_flow(b["verilog"], d, rows=b["rows"], util=b["util"], plan=b["plan"],
                                            sdc=b["sdc"], parasitics=b.get("parasitics", False)))
    res = json.loads((out / "result.json").read_text())
    res["placed"] = (out / "placed.def").read_text()
    res["routed"] = (out / "routed.def").read_text()
    res["lef_text"] = (out / "pair_audit.lef").read_text() + "\n" + block.kit_file("lef").read_text()
    return res


def test_netlist_is_mixed():
    """Kit cells and the library's bias and interface cells in one Verilog, no VB port."""
    v = block.parse_verilog(MIXED)
    masters = {m for m, _, _ in v["instances"]}
    assert {"cml_bias_1", "cmos2cml_1", "cml2cmos_1"} <= masters
    assert any(block.is_kit(m) and "dfrbp" in m for m in masters)
    assert "VB" not in {p for p, _ in v["ports"]}
    vb = {pins["VB"] for m, _, pins in v["instances"] if "VB" in pins}
    assert len(vb) == 1, vb


def test_rows_both_sites(mixed):
    d = block.parse_def(mixed["routed"])
    sites = {r["site"] for r in d["rows"]}
    assert sites == {"DHSite", "CoreSite"}
    dh = max(r["y"] for r in d["rows"] if r["site"] == "DHSite")
    assert min(r["y"] for r in d["rows"] if r["site"] == "CoreSite") == dh + 7560


def test_placement_and_power_clean(mixed):
    assert mixed["row_parity"] == [] and mixed["power_vias"] == []
    assert mixed["route_drc"] == 0 and mixed["openroad_errors"] == []


def test_merged_gds_kit_drc_zero(mixed):
    assert mixed["drc_errors"] == 0, mixed["drc_by_rule"]


def test_merged_gds_kit_lvs_match(mixed):
    assert mixed["lvs_match"], mixed.get("lvs_log_tail")


def test_sta_both_libraries(mixed):
    """No warning (every cell found in a Liberty, every port constrained), slack >= 0
    at typ and slow, and the reported worst path runs through the interface cells."""
    st = mixed["sta"]
    assert st["done"] and st["warnings"] == [] and st["errors"] == [], st["warnings"] + st["errors"]
    for c in ("typ", "slow"):
        assert st["slack"][c] and min(st["slack"][c]) >= 0.0, (c, st["slack"][c])
    log = (Path(mixed["out"]) / "sta" / "sta.log").read_text()
    assert "u_c2m" in log and "u_m2c" in log, "the CML path is not among the reported paths"


def test_kit_cell_on_dhsite_caught(mixed):
    spec = importlib.util.spec_from_file_location("case", ROOT / "tests/cases/mixed_kit_cell_on_dhsite.py")
    case = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(case)
    bad, inst = case.damage(mixed["placed"])
    problems = block.check_row_parity(bad, mixed["lef_text"])
    assert problems and all(p.startswith(inst + " ") for p in problems), problems


@pytest.fixture(scope="session")
def regenerated(mixed, tmp_path_factory):
    """lib/reports/mixed_block.md as the session's flow run writes it (block.write_mixed_report)."""
    return block.write_mixed_report(mixed, tmp_path_factory.mktemp("mixed_report") / "mixed_block.md").read_text()


def test_committed_report_matches_run(regenerated):
    """lib/reports/mixed_block.md is the report of this run: every line and figure
    equal, the wall times aside (exact: two runs gave the same report)."""
    diffs = blockspec.compare_reports(block.BLOCKS["mixed"]["report"].read_text(), regenerated)
    assert not diffs, "lib/reports/mixed_block.md differs from the run (regenerate: make block):\n" + "\n".join(diffs)


@pytest.mark.parametrize("case", block_report_cases("test_mixed_block.py"), ids=lambda m: m.__name__)
def test_damaged_report_caught(case, regenerated):
    check_report_damage(case, regenerated)

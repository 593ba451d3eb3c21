"""The PRBS-7 block (flow/prbs.v): placed and routed by the block flow of
pair_audit/library/block.py (OpenROAD on DHSite rows, merged GDS, kit DRC and LVS,
OpenRCX parasitics), the highest clock that closes in OpenSTA with the routed
parasitics at typ and slow (asserted), and the logic model's PRBS-7 at the
output. One flow run per session (about 2.5 minutes on 2 cores).

The design rule check (every output pin within max_capacitance at typ and
slow) on the routed parasitics. The routed block after extraction (klayout-pex
2.5D CC on the flattened merged GDS, about 5 min) clocked at 10 GHz in ngspice:
48 bits at DOUT decoded against the PRBS-7 recurrence (about 1.5 min); `make
prbs` runs two full periods (268 bits, every state) and the clock sweep for
lib/reports/prbs.md. lib/reports/prbs.md must be the report of this session's run
(issue 30): every line but the extracted transients' (not re-run here: about 8 min)
and the wall times."""
import importlib.util
import json
from pathlib import Path

import pytest

from pair_audit.library import block, blockspec, prbs
from conftest import block_report_cases, check_report_damage, run_once

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
B = block.BLOCKS["prbs"]

# lines of lib/reports/prbs.md that this session does not reproduce: the extracted
# transients (`make prbs`: 268 bits at 10 GHz and the 12.5-20 GHz sweep, about 8 min;
# test_extracted_block_decodes_prbs7_at_10ghz runs 48 bits at 10 GHz instead)
REPORT_NOT_RUN = ("- Extraction", "- Extracted transient", "- Maximum clock")


def load_case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="session")
def flow(tmp_path_factory, worker_id):
    out = run_once(tmp_path_factory, worker_id, "prbs_flow",
                   lambda d: block.run_flow(B["verilog"], d, rows=B["rows"], util=B["util"], plan=B["plan"],
                                            sdc=B["sdc"], parasitics=B.get("parasitics", False)))
    res = json.loads((out / "result.json").read_text())
    res["out"] = out
    return res


@pytest.fixture(scope="session")
def reported(flow, tmp_path_factory, worker_id):
    """The flow result with what the report adds besides the transients (prbs.sta_and_logic:
    the STA clock search on the routed parasitics, the logic model), once per session."""
    def produce(d):
        res = json.loads((Path(flow["out"]) / "result.json").read_text())
        prbs.sta_and_logic(res, d)
        d.mkdir(parents=True, exist_ok=True)
        (d / "reported.json").write_text(json.dumps(res))
    out = run_once(tmp_path_factory, worker_id, "prbs_reported", produce)
    return json.loads((out / "reported.json").read_text())


@pytest.fixture(scope="session")
def regenerated(reported, tmp_path_factory):
    return prbs.write_report(reported, tmp_path_factory.mktemp("prbs_report") / "prbs.md").read_text()


# --- decoding and the logic model (no flow) ---------------------------------------

def test_decode_accepts_prbs7_and_flags_errors():
    good = prbs.logic_check(out_dir=None)["bits"]
    d = prbs.decode(good, skip=2)
    assert prbs.is_prbs7(d) and d["states"] == 127 and d["errors"] == 0
    bad = list(good)
    bad[100] ^= 1
    d = prbs.decode(bad, skip=2)
    assert d["errors"] >= 1 and d["first_error"] == 100 and not prbs.is_prbs7(d)
    # a stuck output satisfies the recurrence but is no PRBS-7
    assert not prbs.is_prbs7(prbs.decode([0] * 200)) and not prbs.is_prbs7(prbs.decode([0] * 60), full=False)


def test_logic_model_is_prbs7(tmp_path):
    """The block's Verilog with the cells' models: DOUT is the full-rate PRBS-7
    (every one of the 127 states, no error) and D4 is CK/4."""
    r = prbs.logic_check(out_dir=tmp_path)
    assert r["bad"] == 0, "DOUT_N is not the complement of DOUT_P"
    assert prbs.is_prbs7(r["decode"]), r["decode"]
    d4 = r["d4"][4:]
    assert all(d4[i] != d4[i + 2] for i in range(len(d4) - 2))


def test_wrong_tap_caught(tmp_path):
    case = load_case("prbs_tap_wrong")
    bad = tmp_path / "prbs.v"
    bad.write_text(case.damage(B["verilog"].read_text()))
    r = prbs.logic_check(bad, out_dir=tmp_path / "logic")
    assert not prbs.is_prbs7(r["decode"]) and r["decode"]["errors"] > 0, r["decode"]


# --- the routed block ------------------------------------------------------------

def test_prbs_block_cells(flow):
    v = block.parse_verilog(B["verilog"])
    assert flow["logic_cells"] == len(v["instances"])
    assert flow["cells"]["cml_dff_1"] == 6          # the PRBS-7 register
    assert flow["cells"]["cml_dff_2"] == 1          # and its last stage u_r6 (the serializer's critical path)
    assert flow["cells"]["cml_div2_1"] == 2         # the divide-by-2 chain
    assert flow["cells"]["cml_xor2_1"] == 2 and flow["cells"]["cml_mux2_1"] == 1
    # one follower per clocked cell: 9 flip-flops, the latch and mux share one
    assert flow["cells"]["cml_ef_1"] == 9 + 1 + 1   # + r6's level shift for the XORs


def test_prbs_routed_clean(flow):
    assert flow["route_drc"] == 0 and flow["openroad_errors"] == []
    assert flow["row_parity"] == [] and flow["power_vias"] == []


def test_prbs_kit_drc_zero(flow):
    assert flow["drc_errors"] == 0, flow["drc_by_rule"]


def test_prbs_kit_lvs_match(flow):
    assert flow["lvs_match"], flow.get("lvs_log_tail")


def test_prbs_parasitics_are_the_spec(flow):
    """The run extracted its SPEF with the RC source flow/constraints.yaml states for
    both STA corners (one OpenRCX run: the rules file and model index of its log)."""
    want = blockspec.spec_corners("prbs")
    assert want["typ"]["rc"] == want["slow"]["rc"] and want["typ"]["rc"], want
    rc = want["typ"]["rc"]
    assert flow["rcx"] == {"rules": str(block.flow_home() / rc["rules"]), "model_index": rc["model_index"]}, flow["rcx"]


def test_prbs_sta_with_parasitics(flow):
    """STA read the routed SPEF, no warnings, the committed SDC period closes."""
    assert flow["spef"] and Path(flow["spef"]).is_file()
    st = flow["sta"]
    assert st["done"] and st["warnings"] == [] and st["errors"] == []
    for c in ("typ", "slow"):
        assert st["setup"][c] >= 0 and st["hold"][c] >= 0, (c, st["setup"], st["hold"])
    log = (Path(flow["out"]) / "sta" / "sta.log").read_text()
    assert "PAIR_AUDIT_SPEF" in log


def test_prbs_max_capacitance(flow):
    """Sign-off design rule check on the routed block (routed SPEF, both
    corners, flow/drv.tcl): every output pin within the Liberty's
    max_capacitance (20 fF), so that STA interpolates in the tables."""
    st = flow["sta"]
    assert st["max_cap_violations"] is not None and st["max_slew_violations"] == 0, st.get("max_slew")
    for c in ("typ", "slow"):
        assert st["drv_worst"][c]["max_cap"] is not None, c      # every output pin was listed
    assert st["max_cap_violations"] == 0 and st["max_cap"] == [], st["max_cap"]
    for c in ("typ", "slow"):
        pin, limit, cap, slack = st["drv_worst"][c]["max_cap"]
        assert cap <= limit and slack >= 0, (c, pin, cap, limit)


def test_prbs_spacing_rule(flow):
    """The plan's spacing rule: on the pair nets, not on the followers' stubs
    to the flip-flops' CK pins (c*, cd, ck1: a few um, where the rule made the
    router detour), and the routed wire's capacitance per um is that of the
    spaced tracks (0.08-0.11 fF/um measured; 0.09-0.19 without the rule)."""
    sr = flow["spacing_rule"]
    assert sr and sr["spacing"] == 0.7
    nets = set(sr["nets"])
    assert {"r5_p", "r5_n", "r6_p", "hb_n", "h_p", "kc_p"} <= nets
    assert not nets & {"c0_n", "c5_p", "cd_n", "ck1_p"}
    assert set(block.pair_nets(B["verilog"])) - nets == {f"{n}_{s}" for n in ("c0", "c1", "c2", "c3", "c4", "c5",
                                                                                "c6", "cd", "ck1") for s in "pn"}
    w = flow["wire_fF_per_um"]
    assert w["nets"] >= 40 and w["max"] <= 0.13, w


def test_plan_spacing_rule_patterns(tmp_path):
    sp, nets = block.plan_spacing_rule(B["verilog"], {"spacing": 0.5, "nets": ["r?_[pn]"], "except": ["r6_*"]})
    assert sp == 0.5 and set(nets) == {f"r{i}_{s}" for i in range(6) for s in "pn"}
    with pytest.raises(block.InputError):
        block.plan_spacing_rule(B["verilog"], {"nets": ["*"]})
    with pytest.raises(block.InputError):
        block.plan_spacing_rule(B["verilog"], {"spacing": 0.5, "nets": ["nothing_*"]})


def test_shared_follower_caught(tmp_path):
    """The design rule check flags a follower that drives two flip-flops' CK
    pairs (pin loads alone, no wire), and passes the block's netlist."""
    typ, _ = block.liberty_files()
    good = block.run_drv(B["verilog"], B["sdc"], typ, tmp_path / "good")
    assert good["done"] and good["max_cap"] and all(v[3] >= 0 for v in good["max_cap"])
    case = load_case("prbs_shared_follower")
    bad = tmp_path / "prbs.v"
    bad.write_text(case.damage(B["verilog"].read_text()))
    r = block.run_drv(bad, B["sdc"], typ, tmp_path / "bad")
    over = {v[0] for v in r["max_cap"] if v[3] < 0}
    # CK_N pins 2 x 10.77 fF = 21.53 fF on Z_N (Z_P: 2 x 10.97 fF = 21.93 fF)
    assert "u_ce0/Z_N" in over, r["max_cap"][:4]


def _max_clock(flow, sdc, out):
    r, _ = block.sta_max_clock(B["verilog"], sdc, out, spef=flow["spef"])
    return r


def test_sta_max_clock(flow, reported, tmp_path):
    """The highest clock that closes at typ and slow (routed parasitics) is at least
    the 10 GHz of issue 16 at typ, and really the highest: 1 % above it, the check
    fails. (The committed figure of lib/reports/prbs.md is compared with this run's
    in test_committed_report_matches_run.)"""
    r = reported["sta_max"]
    for c in ("typ", "slow"):
        got = r[c]["ghz"]
        assert got is not None, (c, r[c])
        assert r[c]["setup"] >= 0 and r[c]["hold"] >= 0
    assert r["typ"]["ghz"] >= 10.0
    sdc = B["sdc"].read_text()
    import re
    faster = tmp_path / "faster.sdc"
    faster.write_text(re.sub(r"^set period\s+[\d.]+", f"set period {r['typ']['period_ps'] * 0.99:.3f}", sdc,
                             count=1, flags=re.M))
    s = block.run_sta(B["verilog"], faster, out_dir=tmp_path / "faster", spef=flow["spef"])
    assert min(s["setup"]["typ"], s["hold"]["typ"]) < 0


def test_sta_without_data_checks_caught(flow, reported, tmp_path):
    """Without the serializer's data checks the search finds another clock:
    on the same routed parasitics, a shorter period than the committed SDC's
    at some corner, by more than twice the bisection's resolution (0.25 ps).
    (Against the asserted figure's 5 % the damage no longer shows: with the
    cml_div2_1 chain and u_r6 on cml_dff_2 the data checks close at 31.49 /
    26.12 GHz and the register's own paths at 33.0 / 27.33 GHz, 4.8 / 4.6 %
    higher.)"""
    case = load_case("prbs_sdc_no_data_check")
    bad = tmp_path / "prbs.sdc"
    bad.write_text(case.damage(B["sdc"].read_text()))
    good = reported["sta_max"]
    r = _max_clock(flow, bad, tmp_path / "sweep")
    assert all(good[c]["period_ps"] for c in ("typ", "slow")), good
    assert any(r[c]["period_ps"] is None or r[c]["period_ps"] < good[c]["period_ps"] - 0.5
               for c in ("typ", "slow")), (r, good)


def test_extracted_block_decodes_prbs7_at_10ghz(flow, tmp_path):
    """The routed block after extraction, clocked at 10 GHz (typ): DOUT carries
    PRBS-7 (no bit off the recurrence, no stuck state) with the library swing."""
    from pair_audit.library.sim import to_ngspice
    assert flow["lvs_match"], "extraction needs an LVS match"
    v = block.parse_verilog(B["verilog"])
    top, ports = v["top"], [p for p, _ in v["ports"]]
    spice, _, nets = prbs.extract_block(flow["gds"], flow["out"] / f"{top}.cdl", top, tmp_path / "pex")
    text, _ = to_ngspice(spice.read_text(), top, ports, spice.name)
    assert any(ln.startswith("C") for ln in text.splitlines()), "no parasitic capacitors in the extraction"
    r = prbs.simulate(text, ports, top, tmp_path / "sim", 10.0, 48, ic=prbs.seed_ic(nets))
    d = r["decode"]
    assert d["checked"] >= 30 and d["errors"] == 0 and prbs.is_prbs7(d, full=False), d
    assert r["eye_mV"] >= 250, r["eye_mV"]


def test_committed_report_matches_run(regenerated):
    """lib/reports/prbs.md is the report of this run (`make prbs` writes it): every
    line and figure equal (the flow, STA at the SDC's clock, the design rule check, the
    highest clock that closes, the logic model), but the extracted transients' lines
    (REPORT_NOT_RUN) and the wall times. Exact: two runs of the flow gave the same
    figures to the last digit (issue 30)."""
    diffs = blockspec.compare_reports(B["report"].read_text(), regenerated, skip=REPORT_NOT_RUN)
    assert not diffs, "lib/reports/prbs.md differs from the run (regenerate: make prbs):\n" + "\n".join(diffs)


@pytest.mark.parametrize("case", block_report_cases("test_prbs.py"), ids=lambda m: m.__name__)
def test_damaged_report_caught(case, regenerated):
    check_report_damage(case, regenerated, skip=REPORT_NOT_RUN)

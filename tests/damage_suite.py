"""The damage suite (issue 9, item 7): every file in tests/cases/ is registered here
with the test(s) that use it, and the run's outcome of those tests says whether
the damage was caught.

Roles of the files in tests/cases/:
  damage   a damaged copy (layout recipe, netlist, LEF/Liberty edit, placement):
           its test(s) assert that the named check flags it, so "caught" means
           every one of its tests ran and passed;
  control  an undamaged reference the same check must pass (drc_clean, and the
           foreign-style circuits of issue 14 the CML/LVS checks must accept);
  fixture  an input of a test that is no damage itself (a hand schematic);
  helper   a module the recipes import (cml_util.py, frame_util.py).

A file that no rule below registers, a damage whose test did not run (not
collected, skipped, deselected) and a damage whose test failed all fail the
run: a check that was removed or neutralised shows up as NOT CAUGHT. The
registry is derived from the files themselves (recipe families by prefix and
their RULE / KIT_EXPECT), independently of pair_audit.library.damage, so that a check
that stops selecting its cases is seen too.

tests/conftest.py feeds the test reports in (record) and prints the table at
the end of the run; tests/test_damage_suite.py proves that neutralising one
check makes the suite report NOT CAUGHT.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"

# What issue 9 item 7 names, and the case(s) that stand for it. Each must exist
# as a registered damage and be caught.
REQUIRED = {
    "spacing cut below the rule (DRC)": ["buf_m1_spacing", "and_m2_spacing"],
    "only contact of a node removed (LVS)": ["buf_tail_open"],
    "two inputs swapped (LVS or simulation)": ["sim_inputs_swapped", "sim_latch_d_ck_swapped"],
    "inner node cut (LVS)": ["xor_inner_cut"],
    "LEF pin moved off its shape (LEF check)": ["lef_pin_moved"],
    "Liberty delay halved (arc re-simulation)": ["liberty_delay_halved"],
    "frame deck's own damaged copies": ["frame_*"],
    "Nx (LVS extension) damaged copies": ["lvs_nx"],
    "CML deck's own damaged copies": ["cml_*"],
    "pair symmetry's damaged copies (issue 18)": ["sym_*"],
    "current limits: a narrowed load resistor (CML.em, issue 17)": ["cml_em_load_narrow"],
    "bias cell: tail current outside +-10 % (issue 17)": ["bias_rb_short"],
    "bias cell as drawn: series resistor pieces the kit LVS merges (issue 24)": ["bias_ra2_split"],
    "interface cell: input cut off (kit LVS, DC truth; issue 17)": ["c2c_mn_drain_open", "c2m_g_open"],
    "hand schematic lumping a resistor the layout draws in pieces (kit LVS matching; issue 24)": ["c2c_rd_lumped"],
    "block constraints departing from flow/constraints.yaml (issue 30)": ["blockspec_*"],
    "committed block report departing from a flow run (issue 30)": ["blockreport_*"],
    "Liberty entries against an independent simulation (issue 27)": ["libind_*"],
}

# Cases that do not follow a family rule: name -> (role, check, [test ids]).
# Test ids are "<test file>::<test name>[<param>]" without the tests/ prefix.
EXPLICIT = {
    "drc_minimal": ("damage", "DRC driver: M1.b in the minimal set", ["test_drc_batch.py::test_minimal_case"]),
    "drc_main_only": ("damage", "DRC driver: M1.e main deck only", ["test_drc_batch.py::test_main_only_case"]),
    "drc_extra_only": ("damage", "DRC driver: M1.d extra rules only", ["test_drc_batch.py::test_extra_only_case"]),
    "drc_crash": ("damage", "DRC driver: kit crash is an error (exit 2)",
                  ["test_drc_batch.py::test_bad_input_keeps_earlier_report"]),
    "drc_clean": ("control", "DRC driver: clean layout reports clean", ["test_drc_batch.py::test_clean_case"]),
    "drc_edges": ("damage", "DRC driver: markers at the edges of neighbouring cells, batched = alone",
                  ["test_drc_batch.py::test_edge_markers_same_as_alone"]),
    "lef_pin_moved": ("damage", "LEF check (regenerated diff + pin on shape)", ["test_lef.py::test_moved_pin_is_caught"]),
    "liberty_delay_halved": ("damage", "Liberty arc re-simulation (10 %); independent Liberty check",
                             ["test_liberty.py::test_halved_delay_caught",
                              "test_liberty_independent.py::test_damaged_liberty_caught[liberty_delay_halved]"]),
    "liberty_number_moved": ("damage", "committed Liberty equals the regenerated one (one number +1.9 %)",
                             ["test_liberty.py::test_moved_number_caught"]),
    "liberty_bad_template": ("damage", "OpenSTA reads Liberty without warnings",
                             ["test_liberty.py::test_sta_warns_on_broken_copy"]),
    "liberty_latch_dn_arc": ("damage", "OpenSTA on sequential netlists: loop / slack fixed by a D_N arc",
                             ["test_sta_sequential.py::test_latch_dn_arc_caught"]),
    "div2bench_feedback_uncrossed": ("damage", "divider bench: no division with the feedback not crossed",
                                     ["test_div2.py::test_uncrossed_feedback_caught"]),
    "liberty_dff_as_latch": ("damage", "OpenSTA on the flip-flop pipeline: a flip-flop described as a latch",
                             ["test_sta_sequential.py::test_dff_as_latch_caught"]),
    "liberty_mux_function_swapped": ("damage", "Liberty function = Verilog model (mux select swapped)",
                                     ["test_liberty.py::test_swapped_mux_function_caught"]),
    "lib_arcs_removed": ("damage", "OpenSTA on the block: missing arcs warned",
                         ["test_block.py::test_sta_catches_missing_arc"]),
    "block_cell_off_row": ("damage", "block: row parity check", ["test_block.py::test_cell_off_row_caught"]),
    "block_via_on_pin": ("damage", "block: power-via check", ["test_block.py::test_via_on_pin_caught"]),
    "prbs_tap_wrong": ("damage", "PRBS block: logic-model PRBS-7 decode",
                       ["test_prbs.py::test_wrong_tap_caught"]),
    "prbs_sdc_no_data_check": ("damage", "PRBS block: STA clock search (serializer data checks)",
                               ["test_prbs.py::test_sta_without_data_checks_caught"]),
    "mixed_kit_cell_on_dhsite": ("damage", "mixed block: a kit cell off its CoreSite row (row parity)",
                                 ["test_mixed_block.py::test_kit_cell_on_dhsite_caught"]),
    "liberty_iface_delay_halved": ("damage", "Liberty arc re-simulation of an interface cell (10 %); independent "
                                   "Liberty check",
                                   ["test_liberty.py::test_iface_halved_delay_caught",
                                    "test_liberty_independent.py::test_damaged_liberty_caught[liberty_iface_delay_halved]"]),
    "prbs_shared_follower": ("damage", "PRBS block: max_capacitance check (two flip-flops on one follower)",
                             ["test_prbs.py::test_shared_follower_caught"]),
    "lvs_nx": ("damage", "LVS extension: Nx mismatch named", ["test_lvs_ext.py::test_buf_nx"]),
    "lvs_swap_be": ("damage", "LVS extension: swapped terminals named", ["test_lvs_ext.py::test_buf_swap_be"]),
    "lvs_missing": ("damage", "LVS extension: missing device named", ["test_lvs_ext.py::test_buf_missing"]),
    "lvs_rload": ("damage", "LVS extension: resistor parameter named", ["test_lvs_ext.py::test_buf_resistor_named"]),
    "lvs_notie": ("damage", "LVS extension: floating HBT substrate", ["test_lvs_ext.py::test_buf_notie"]),
    "lvs_small": ("fixture", "LVS extension: hand schematic of the small layout",
                  ["test_lvs_ext.py::test_small_clean", "test_lvs_ext.py::test_small_nx",
                   "test_lvs_ext.py::test_small_swap", "test_lvs_ext.py::test_small_missing"]),
    "bias_rb_short": ("damage", "bias cell: tail current +-10 % over models x temps x supplies",
                      ["test_bias.py::test_damaged_bias_cell_flagged"]),
    "bias_ra2_split": ("damage", "bias cell as drawn (klayout-pex): RA2 in more pieces, kit LVS still matching",
                       ["test_bias.py::test_split_pieces_caught", "test_bias.py::test_benches_take_vb_from_the_drawn_cell"]),
    "c2c_rd_lumped": ("damage", "schematic resistors = drawn pieces on the kit models (1 %): RD lumped, kit LVS "
                      "matching", ["test_cell_drc_lvs.py::test_lumped_schematic_resistor_caught"]),
    "cml_small_pair": ("fixture", "CML deck: hand schematic of the small pair",
                       ["test_cml.py::test_small_pair_mirrored[False]", "test_cml.py::test_small_pair_mirrored[True]"]),
}
HELPERS = {"cml_util.py": "cml_", "frame_util.py": "frame_", "report_util.py": "report_", "netlist_util.py": "sim_",
           "foreign_util.py": "foreign_", "libind_util.py": "libind_"}


@dataclass
class Case:
    name: str
    files: list
    role: str
    check: str
    tests: list
    status: str = ""
    detail: str = ""
    outcomes: dict = field(default_factory=dict)


def _rule(text, key):
    m = re.search(rf"^{key} = (.+)$", text, re.M)
    return m.group(1).strip() if m else None


def _lit(text, key):
    """The literal value of a top-level `KEY = ...` line of a recipe, or '?'."""
    import ast
    try:
        return ast.literal_eval(_rule(text, key))
    except (ValueError, SyntaxError, TypeError):
        return "?"


def registry(cases_dir=CASES):
    """(cases, problems): one Case per damaged copy / control / fixture / helper,
    and the files no rule registers (each a problem that fails the run)."""
    files = sorted(p for p in Path(cases_dir).iterdir() if p.is_file() and not p.name.startswith("."))
    out, problems, taken = {}, [], set()

    def add(name, path, role, check, tests):
        c = out.get(name)
        if c is None:
            out[name] = Case(name, [path.name], role, check, tests)
        else:
            c.files.append(path.name)
        taken.add(path.name)

    py_texts = {p.name: p.read_text(errors="replace") for p in files if p.suffix == ".py"}
    for p in files:
        stem, text = p.stem, (p.read_text(errors="replace") if p.suffix in (".py", ".cdl", ".cir", ".yaml") else "")
        if p.name in HELPERS:
            users = [n for n, t in py_texts.items() if re.search(rf"^\s*from {p.stem} import", t, re.M)]
            add(stem, p, "helper", f"imported by {len(users)} recipe(s)", [])
            out[stem].detail = ", ".join(sorted(Path(u).stem for u in users))
            continue
        if stem in EXPLICIT:
            role, check, tests = EXPLICIT[stem]
            add(stem, p, role, check, list(tests))
            continue
        if p.suffix == ".py" and "\nKIT_EXPECT = " in text:
            kit = _rule(text, "KIT_EXPECT")
            checks = []
            if '"drc"' in kit:
                checks.append("kit DRC " + ",".join(re.findall(r'"drc":\s*\[([^\]]*)\]', kit)[0].replace('"', "").split(", ")))
            if '"lvs"' in kit:
                checks.append("kit LVS mismatch")
            if not checks:
                problems.append(f"{p.name}: KIT_EXPECT names neither drc nor lvs: {kit}")
                continue
            add(stem, p, "damage", " + ".join(checks), [f"test_cell_drc_lvs.py::test_damaged_copy_is_caught[{stem}]"])
        elif p.suffix == ".py" and stem.startswith("frame_") and "\ndef damage(" in text:
            tests = [f"test_frame.py::test_damaged_copy_flagged_by_its_rule_only[{stem}]"]
            check = f"frame deck {_lit(text, 'RULE')} only"
            if "\nARRAY_LVS = True" in text:     # a short across an edge: the array's kit LVS too
                tests.append(f"test_cell_drc_lvs.py::test_array_lvs_sees_edge_short[{stem}]")
                check += " + kit LVS of the abutment array"
            add(stem, p, "damage", check, tests)
        elif p.suffix == ".py" and stem.startswith("cml_") and "\ndef damage(" in text:
            add(stem, p, "damage", f"CML deck {_lit(text, 'RULE')}", [f"test_cml.py::test_layout_case_flagged[{stem}]"])
        elif p.suffix in (".cdl", ".yaml") and stem.startswith("cml_") and (Path(cases_dir) / f"{stem}.cdl").is_file() \
                and (Path(cases_dir) / f"{stem}.yaml").is_file():
            y = (Path(cases_dir) / f"{stem}.yaml").read_text()
            m = re.search(r"rule:\s*([\w.]+)", y)
            add(stem, p, "damage", f"CML deck {m.group(1) if m else '?'} (netlist)",
                [f"test_cml.py::test_netlist_case_flagged[{stem}]"])
        elif p.suffix == ".py" and stem.startswith("sym_") and "\ndef damage(" in text:
            add(stem, p, "damage", f"pair symmetry {_lit(text, 'RULE')} on {'/'.join(_lit(text, 'NAMES')[:2])}",
                [f"test_symmetry.py::test_damaged_copy_flagged[{stem}]"])
        elif p.suffix == ".py" and stem.startswith("foreign_") and "\nROLE = " in text:
            # foreign-style circuits (issue 14): ROLE, CHECK and TESTS in the recipe; its
            # hand schematic <stem>.cdl (or the SCHEMATIC it names) belongs to the case
            add(stem, p, _lit(text, "ROLE"), _lit(text, "CHECK"), list(_lit(text, "TESTS")))
        elif p.suffix == ".cdl" and stem.startswith("foreign_") and (Path(cases_dir) / f"{stem}.py").is_file():
            t = (Path(cases_dir) / f"{stem}.py").read_text()
            add(stem, p, _lit(t, "ROLE"), _lit(t, "CHECK"), list(_lit(t, "TESTS")))
        elif p.suffix == ".py" and stem.startswith("fill_dc_") and "\ndef damage(" in text:
            add(stem, p, "damage", f"fill DC test: {_lit(text, 'FILL_DC_EXPECT')}",
                [f"test_fill_dc.py::test_damaged_fill_is_caught[{stem}]"])
        elif p.suffix == ".py" and stem.startswith("report_") and "\ndef damage(" in text:
            add(stem, p, "damage", f"cell report vs regenerated: row '{_lit(text, 'ROW')}'",
                [f"test_reports.py::test_damaged_report_is_caught[{stem}]"])
        elif p.suffix == ".py" and stem.startswith("blockspec_") and "\ndef damage(" in text:
            add(stem, p, "damage", f"flow/constraints.yaml against {_lit(text, 'FILE')}",
                [f"test_blockspec.py::test_damaged_copy_caught[{stem}]"])
        elif p.suffix == ".py" and stem.startswith("blockreport_") and "\ndef damage(" in text:
            add(stem, p, "damage", f"committed {_lit(text, 'REPORT')} against the flow run",
                [f"{_lit(text, 'TEST')}[{stem}]"])
        elif p.suffix == ".py" and stem.startswith("libind_") and "\ndef damage(" in text:
            add(stem, p, "damage", f"independent Liberty check: {_lit(text, 'CELL')} /{_lit(text, 'EXPECT')}/",
                [f"test_liberty_independent.py::test_damaged_liberty_caught[{stem}]"])
        elif p.suffix == ".py" and stem.startswith("sim_") and "\ndef damage(" in text:
            add(stem, p, "damage", f"ngspice on extracted netlist: {_lit(text, 'EXPECT')}",
                [f"test_sim.py::test_damaged_netlist_is_caught[{stem}]"])
    for p in files:
        if p.name not in taken:
            problems.append(f"{p.name}: not registered in tests/damage_suite.py (no test is known to use it)")
    return out, problems


def short_id(nodeid):
    """'tests/test_x.py::t[p]' -> 'test_x.py::t[p]'."""
    path, _, rest = nodeid.partition("::")
    return path.rsplit("/", 1)[-1] + "::" + rest


class Recorder:
    """Collects per-test outcomes from pytest reports (on the xdist controller
    these are the workers' reports)."""

    def __init__(self):
        self.outcomes = {}   # short id -> "passed" | "failed" | "skipped"

    def record(self, report):
        sid = short_id(report.nodeid)
        if report.when == "call":
            if hasattr(report, "wasxfail"):
                self.outcomes[sid] = "failed"       # an xfail is no catch (strict xpass fails anyway)
            else:
                self.outcomes[sid] = report.outcome
        elif report.failed:
            self.outcomes[sid] = "failed"
        elif report.skipped and sid not in self.outcomes:
            self.outcomes[sid] = "skipped"


def evaluate(outcomes, partial=False, cases_dir=CASES):
    """Return (cases, problems). With partial (a run of a subset of the tests),
    a damage whose test did not run is 'not run' rather than a problem; a test
    that ran and failed is NOT CAUGHT either way."""
    cases, problems = registry(cases_dir)
    for c in cases.values():
        if c.role == "helper":
            c.status = "used" if c.detail else "UNUSED"
            if not c.detail:
                problems.append(f"{c.name}: helper imported by no recipe")
            continue
        c.outcomes = {t: outcomes.get(t, "not run") for t in c.tests}
        vals = set(c.outcomes.values())
        bad = [t for t, o in c.outcomes.items() if o == "failed"]
        missing = [t for t, o in c.outcomes.items() if o in ("not run", "skipped")]
        if bad:
            c.status = "NOT CAUGHT" if c.role == "damage" else "FAILED"
            c.detail = "failed: " + ", ".join(bad)
            problems.append(f"{c.name}: {c.status} by {c.check} ({c.detail})")
        elif missing:
            c.status = "not run" if partial else ("NOT RUN" if vals != {"skipped"} else "SKIPPED")
            c.detail = ", ".join(f"{t} {c.outcomes[t]}" for t in missing)
            if not partial:
                problems.append(f"{c.name}: its test did not run ({c.detail}): not exercised")
        else:
            c.status = {"damage": "caught", "control": "clean", "fixture": "used"}[c.role]
    names = set(cases)
    for item, want in REQUIRED.items():
        hits = [n for w in want for n in names
                if (n == w or (w.endswith("*") and n.startswith(w[:-1]))) and cases[n].role == "damage"]
        if not hits:
            problems.append(f"issue 9 damage '{item}': no registered case ({', '.join(want)})")
        elif not partial and not all(cases[n].status == "caught" for n in hits):
            problems.append(f"issue 9 damage '{item}': not every case caught")
    return cases, problems


def table_lines(cases, problems, partial=False):
    lines = [f"{'case':26s} {'role':8s} {'status':11s} check (tests)"]
    order = {"damage": 0, "control": 1, "fixture": 2, "helper": 3}
    hidden = 0
    for c in sorted(cases.values(), key=lambda c: (order[c.role], c.name)):
        if partial and c.status == "not run":
            hidden += 1
            continue
        tests = ", ".join(t.split("::", 1)[1] for t in c.tests) if c.tests else c.detail
        lines.append(f"{c.name:26s} {c.role:8s} {c.status:11s} {c.check} ({tests})")
    n = sum(c.role == "damage" for c in cases.values())
    caught = sum(c.status == "caught" for c in cases.values())
    lines.append(f"damages caught: {caught} of {n}" + (f" (partial run: {hidden} case(s) whose tests were not selected "
                                                        "left out)" if partial else ""))
    for p in problems:
        lines.append(f"DAMAGE SUITE: {p}")
    return lines

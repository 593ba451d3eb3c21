import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))  # the recipes' helpers
import damage_suite  # noqa: E402  (tests/damage_suite.py)

# a skip must cite a row of lib/reports/unmet.md (tests/unmet.py)
pytest_plugins = ["unmet"]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "ihp-sg13g2")
os.environ.setdefault("PYTHON_EXE", sys.executable)


@pytest.fixture(scope="session")
def cell_gds(tmp_path_factory):
    """Build a project cell from source once per session (per worker) and return its GDS path."""
    from pair_audit.library.cells import build_cell
    out = tmp_path_factory.mktemp("cells")
    cache = {}

    def get(name):
        if name not in cache:
            cache[name] = build_cell(name, out)
        return cache[name]
    return get


def run_once(tmp_path_factory, worker_id, name, produce):
    """Folder <basetemp>/<name>, filled once per session by produce(folder) and
    shared by every xdist worker: the first to take the file lock produces it
    and leaves a done marker, the others wait and reuse it."""
    import fcntl
    root = tmp_path_factory.getbasetemp()
    if worker_id != "master":
        root = root.parent
    out = root / name
    with open(root / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (out / ".done").is_file():
            produce(out)
            out.mkdir(parents=True, exist_ok=True)
            (out / ".done").write_text("ok\n")
    return out


def load_recipe(path):
    """A tests/cases/*.py recipe as a module."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def block_report_cases(test_file):
    """tests/cases/blockreport_*.py recipes whose TEST is in test_file (issue 30:
    a committed block report damaged; the compare with the run must catch it)."""
    mods = [load_recipe(p) for p in sorted((Path(__file__).resolve().parent / "cases").glob("blockreport_*.py"))]
    return [m for m in mods if m.TEST.split("::")[0] == test_file]


def check_report_damage(case, regenerated, skip=()):
    """A damaged copy of a block report is caught by blockspec.compare_reports
    against the run's report, on the damaged line."""
    from pair_audit.library.blockspec import compare_reports
    bad = case.damage(regenerated)
    assert bad != regenerated, f"{case.__name__}: the recipe changed nothing"
    diffs = compare_reports(bad, regenerated, skip=skip)
    assert diffs, f"{case.__name__}: not caught"
    assert any(case.EXPECT in d for d in diffs), f"{case.__name__}: caught elsewhere: {diffs}"


# --- stage table (issue 9): wall span and summed test time per stage -------------
STAGES = {
    "test_cell_drc_lvs": "kit DRC + LVS per cell, arrays",
    "test_fill_dc": "fill cells DC test",
    "test_sim": "extraction + ngspice",
    "test_div2": "divide-by-2 bench (extracted)",
    "test_drc_batch": "batch DRC driver",
    "test_frame": "frame deck",
    "test_lvs_ext": "LVS Nx extension",
    "test_cml": "CML deck",
    "test_symmetry": "pair symmetry (kpex)",
    "test_shuttle": "shuttle summary of the block",
    "test_foreign": "foreign layouts (kit HBT cases, tape-out, drawn circuits)",
    "test_lef": "LEF regeneration",
    "test_liberty": "Liberty regeneration + arcs",
    "test_liberty_independent": "Liberty against an independent simulation",
    "test_block": "block: OpenROAD, STA, merged DRC/LVS",
    "test_blockspec": "block constraints vs flow/constraints.yaml",
    "test_mixed_block": "mixed CMOS/CML block: OpenROAD, STA, merged DRC/LVS",
    "test_kitxor": "XOR against kit cells",
    "test_reports": "cell reports vs regenerated",
    "test_pictures": "report pictures",
    "test_damage_suite": "damage suite: registry, checks neutralised",
}
_stage_times = {}


def _stage_of(nodeid):
    mod = nodeid.split("::")[0].rsplit("/", 1)[-1].removesuffix(".py")
    return STAGES.get(mod, mod)


def pytest_runtest_logreport(report):
    _damage.record(report)
    start, stop = getattr(report, "start", None), getattr(report, "stop", None)
    if start is None:
        return
    st = _stage_times.setdefault(_stage_of(report.nodeid), [start, stop, 0.0, 0, 0])
    st[0], st[1] = min(st[0], start), max(st[1], stop)
    st[2] += report.duration
    if report.when == "call":
        st[3] += 1
        st[4] += report.failed
    elif report.failed:
        st[4] += 1


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    if _damage_result:
        partial = _damage_result["partial"]
        tr.write_sep("-", "damage suite (tests/cases: case, role, caught by check)" + (" [partial run]" if partial else ""))
        for line in damage_suite.table_lines(_damage_result["cases"], _damage_result["problems"], partial):
            bad = line.startswith("DAMAGE SUITE") or " NOT CAUGHT " in line or " NOT RUN " in line
            tr.write_line(line, red=bad, bold=bad)
        if _damage_result["problems"]:
            tr.write_sep("=", f"DAMAGE SUITE FAILED: {len(_damage_result['problems'])} problem(s)", red=True)
    if not _stage_times:
        return
    tr.write_sep("-", "stages (wall span, summed test time)")
    tr.write_line(f"{'stage':45s} {'tests':>5s} {'failed':>6s} {'wall s':>8s} {'cpu s':>8s}")
    for name, (a, b, dur, n, bad) in sorted(_stage_times.items(), key=lambda kv: kv[1][0]):
        tr.write_line(f"{name:45s} {n:5d} {bad:6d} {b - a:8.1f} {dur:8.1f}")


# --- damage suite (issue 9 item 7): every tests/cases/* file, its check, caught or not --
_damage = damage_suite.Recorder()
_damage_result = {}


def pytest_addoption(parser):
    parser.addoption("--damage-suite", choices=["auto", "on", "off"], default="auto",
                     help="judge the damage suite at the end of the run: on = every case's test must run "
                          "and pass (the run fails otherwise); auto = on when the whole tests/ folder is "
                          "run without -k/-m, else only cases whose tests ran are judged; off = no table")


def _damage_mode(config):
    mode = config.getoption("--damage-suite")
    if mode != "auto":
        return mode
    tests_dir = Path(__file__).resolve().parent
    args = [Path(a.split("::")[0]).resolve() for a in config.args]
    whole = args and all(a in (tests_dir, ROOT) for a in args)
    if whole and not config.getoption("keyword") and not config.getoption("markexpr"):
        return "on"
    return "partial"


def pytest_sessionfinish(session, exitstatus):
    config = session.config
    if hasattr(config, "workerinput"):     # an xdist worker: the controller judges
        return
    mode = _damage_mode(config)
    if mode == "off":
        return
    partial = mode == "partial"
    cases, problems = damage_suite.evaluate(_damage.outcomes, partial=partial)
    _damage_result.update(cases=cases, problems=problems, partial=partial)
    if problems and session.exitstatus == 0:
        session.exitstatus = 1

"""The damage suite itself (tests/damage_suite.py, issue 9 item 7).

- every file in tests/cases/ is registered with the test that uses it, and each
  item that issue 9 names has its case;
- the judgement: a failed test is NOT CAUGHT, a skipped or missing one is not
  exercised, both fail a full run;
- removing a check makes the suite fail: a pytest run with one check
  neutralised (tests/neutralise.py: the LEF compare a no-op, the DRC reader
  finding nothing, LVS always matching, the arc check accepting anything, the
  frame deck reading no markers) on that check's damage test reports the case
  NOT CAUGHT and exits 1.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import damage_suite as D

ROOT = Path(__file__).resolve().parent.parent


def test_every_case_file_is_registered():
    cases, problems = D.registry()
    assert problems == [], problems
    files = sorted(f for c in cases.values() for f in c.files)
    on_disk = sorted(p.name for p in D.CASES.iterdir() if p.is_file() and not p.name.startswith("."))
    assert files == on_disk
    assert sum(c.role == "damage" for c in cases.values()) >= 40


def test_issue_items_have_cases():
    cases, problems = D.evaluate({}, partial=True)
    assert not [p for p in problems if "no registered case" in p], problems


def _judged(problems):
    """The problems of the judgement alone (the registry's own are tested above)."""
    return [p for p in problems if p not in set(D.registry()[1])]


def _all_passed():
    cases, _ = D.registry()
    return {t: "passed" for c in cases.values() for t in c.tests}


def test_judgement_all_passed_is_clean():
    cases, problems = D.evaluate(_all_passed())
    assert _judged(problems) == []
    assert all(c.status in ("caught", "clean", "used") for c in cases.values())


def test_judgement_failed_test_is_not_caught():
    out = _all_passed()
    out["test_lef.py::test_moved_pin_is_caught"] = "failed"
    cases, problems = D.evaluate(out)
    assert cases["lef_pin_moved"].status == "NOT CAUGHT"
    assert any(p.startswith("lef_pin_moved: NOT CAUGHT") for p in problems), problems
    assert any("LEF pin moved" in p for p in problems), problems


@pytest.mark.parametrize("outcome", ["skipped", None])
def test_judgement_unexercised_case_fails_full_run(outcome):
    out = _all_passed()
    tid = "test_frame.py::test_damaged_copy_flagged_by_its_rule_only[frame_edge]"
    if outcome is None:
        del out[tid]
    else:
        out[tid] = outcome
    cases, problems = D.evaluate(out)
    assert cases["frame_edge"].status in ("NOT RUN", "SKIPPED")
    assert any(p.startswith("frame_edge: its test did not run") for p in problems), problems
    cases, problems = D.evaluate(out, partial=True)       # a run of a subset: not a problem
    assert cases["frame_edge"].status == "not run" and _judged(problems) == []


def test_unregistered_file_fails(tmp_path):
    for p in D.CASES.iterdir():
        if p.is_file():
            (tmp_path / p.name).write_bytes(p.read_bytes())
    (tmp_path / "buf_new_damage.py").write_text('"""a damage nobody tests"""\nCELL = "cml_buf_1"\n')
    _, problems = D.registry(tmp_path)
    assert set(problems) - set(D.registry()[1]) == \
        {"buf_new_damage.py: not registered in tests/damage_suite.py (no test is known to use it)"}
    (tmp_path / "frame_orphan_util.py").write_text("X = 1\n")
    (tmp_path / "frame_util.py").write_text("X = 1\n")
    for p in tmp_path.glob("frame_*.py"):
        if p.name != "frame_util.py":
            p.write_text(p.read_text().replace("from frame_util import", "from frame_other import"))
    cases, problems = D.evaluate(_all_passed(), cases_dir=tmp_path)
    assert "frame_util: helper imported by no recipe" in problems


# check -> (the damage test it must make fail, the case it belongs to)
NEUTRALISED = {
    "lef": ("tests/test_lef.py::test_moved_pin_is_caught", "lef_pin_moved"),
    "drc": ("tests/test_cell_drc_lvs.py::test_damaged_copy_is_caught[buf_m1_spacing]", "buf_m1_spacing"),
    "lvs": ("tests/test_cell_drc_lvs.py::test_damaged_copy_is_caught[buf_tail_open]", "buf_tail_open"),
    "frame": ("tests/test_frame.py::test_damaged_copy_flagged_by_its_rule_only[frame_edge]", "frame_edge"),
    "liberty": ("tests/test_liberty.py::test_halved_delay_caught", "liberty_delay_halved"),
    "libverify": ("tests/test_liberty_independent.py::test_damaged_liberty_caught[libind_sense_p]", "libind_sense_p"),
}


@pytest.mark.parametrize("check", sorted(NEUTRALISED))
def test_removed_check_is_not_caught(check, tmp_path):
    test_id, case = NEUTRALISED[check]
    env = dict(os.environ)
    env["PAIR_AUDIT_NEUTRALISE"] = check
    env["PYTHONPATH"] = os.pathsep.join([str(ROOT / "tests")] + [p for p in [env.get("PYTHONPATH")] if p])
    env.pop("PYTEST_XDIST_WORKER", None)
    env.pop("PYTEST_XDIST_WORKER_COUNT", None)
    p = subprocess.run([sys.executable, "-m", "pytest", "-p", "neutralise", "-p", "no:cacheprovider",
                        "--basetemp", str(tmp_path / "inner"), "-o", "addopts=", test_id],
                       capture_output=True, text=True, cwd=ROOT, env=env, timeout=1500)
    out = p.stdout + p.stderr
    assert f"neutralised check: {check}" in out, out[-3000:]
    assert p.returncode == 1, out[-3000:]
    assert re.search(rf"^{case}\s+damage\s+NOT CAUGHT\b", out, re.M), out[-3000:]
    assert re.search(rf"^DAMAGE SUITE: {case}: NOT CAUGHT", out, re.M), out[-3000:]
    assert "DAMAGE SUITE FAILED" in out

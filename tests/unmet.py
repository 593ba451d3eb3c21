"""pytest plugin: a test may be skipped only when lib/reports/unmet.md lists why.

lib/reports/unmet.md holds one table (id | what | goal | measured now | issue), a row
per figure the library or the tools do not yet reach. A skip (or xfail) whose reason
cites a row as `unmet: <id>` is allowed; any other skip, or one that cites an id the
table does not hold, fails the run: a list of the offending tests is printed after
the other tables and the exit status becomes 1. Registered by tests/conftest.py;
PAIR_AUDIT_UNMET names another table (the plugin's own test uses it).
"""
import os
import re
from pathlib import Path

UNMET = Path(__file__).resolve().parent.parent / "lib" / "reports" / "unmet.md"
CITE = re.compile(r"unmet:\s*([A-Za-z0-9_.-]+)")


def unmet_file():
    return Path(os.environ.get("PAIR_AUDIT_UNMET") or UNMET)


def rows(path=None):
    """{id: {what, goal, measured, issue}} of the table in the unmet list."""
    path = Path(path or unmet_file())
    out = {}
    if not path.is_file():
        return out
    for line in path.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.lstrip().startswith("|") or len(cells) != 5 or cells[0] in ("id", "") \
                or set(cells[0]) <= set("-: "):
            continue
        out[cells[0]] = dict(zip(("what", "goal", "measured", "issue"), cells[1:]))
    return out


def judge(reason, table):
    """'' when a skip with this reason is allowed, else why not."""
    m = CITE.search(reason or "")
    if not m:
        return "the reason cites no row of lib/reports/unmet.md (`unmet: <id>`)"
    if m.group(1) not in table:
        return f"unmet: {m.group(1)} is not a row of {unmet_file()}"
    return ""


def _reason(report):
    if getattr(report, "wasxfail", None) is not None:
        return f"xfail: {report.wasxfail}"
    lr = report.longrepr
    if isinstance(lr, tuple) and len(lr) == 3:
        return str(lr[2]).removeprefix("Skipped: ")
    return str(lr)


_bad = []


def _check(report):
    if not report.skipped:
        return
    why = judge(_reason(report), rows())
    if why:
        _bad.append((report.nodeid, _reason(report), why))


def pytest_runtest_logreport(report):
    _check(report)


def pytest_collectreport(report):
    _check(report)


def pytest_sessionfinish(session, exitstatus):
    if hasattr(session.config, "workerinput"):     # an xdist worker: the controller judges
        return
    if _bad and session.exitstatus == 0:
        session.exitstatus = 1


def pytest_terminal_summary(terminalreporter):
    if not _bad:
        return
    tr = terminalreporter
    tr.write_sep("=", f"SKIPS NOT IN THE UNMET LIST: {len(_bad)} (a skip must cite `unmet: <id>` of "
                      "lib/reports/unmet.md)", red=True)
    for nodeid, reason, why in _bad:
        tr.write_line(f"{nodeid}: {reason!r}: {why}", red=True)

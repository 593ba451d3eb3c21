"""pair-audit frame: the double-height frame deck (decks/frame.drc) on many cells.

    pair-audit frame [GDS ...] [--cell NAME ...] [--out DIR | --run RUN_DIR]

Without GDS files it checks the project's own cells (built from cells/<name>/layout.py
when the GDS is missing or stale). Each cell gets one batch run of the frame deck
(`klayout -b -r decks/frame.drc -rd input=X.gds -rd topcell=C -rd report=R.lyrdb`);
the lyrdb is kept beside the cell's report and parsed into a "frame" section of the
same per-cell report the kit DRC driver writes (pair_audit.report). With --run the
section is added to the cell reports of an existing run folder (e.g. the one
`pair-audit drc` just made), so both checks end up in one report per cell.

The numbers the deck checks against live in pair_audit/frame_rules.json (--rules
to use another file). Exit status: 0 every cell clean, 1 frame violations, 2 bad
input (missing/unreadable GDS, unknown cell, a deck error).
"""
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import BUILD_DIR
from . import report as rpt
from .kit import InputError, klayout_exe

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "decks" / "frame.drc"
RULES = Path(__file__).with_name("frame_rules.json")
DEFAULT_OUT = BUILD_DIR / "reports" / "frame"
RULE_ORDER = ["FR.h", "FR.w", "FR.vss", "FR.vcc", "FR.bias", "FR.pin", "FR.edge", "FR.grid"]


def _rules():
    import json
    return json.loads(RULES.read_text())


def rule_group(rule, rules=None):
    """Layer group of a frame rule in the report (the layer the rule is about)."""
    r = rules or _rules()
    return {
        "FR.h": "prBoundary", "FR.w": "prBoundary",
        "FR.vss": r["vss_rail"]["layer"], "FR.vcc": r["vcc_rail"]["layer"],
        "FR.bias": "Metal1", "FR.pin": "Metal1", "FR.edge": "Metal1", "FR.grid": "Metal3",
    }.get(rule, "frame")


# ---------------------------------------------------------------- the deck

def run_deck(gds, top, report, rules=None, timeout=600):
    """Run decks/frame.drc in batch. -> (seconds, log). InputError with the deck's own
    one-line error when it fails (bad input, missing rules key, unreadable GDS)."""
    cmd = [klayout_exe(), "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"topcell={top}",
           "-rd", f"report={report}"]
    if rules:
        cmd += ["-rd", f"rules={rules}"]
    t0 = time.time()
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise InputError(f"frame deck timed out after {timeout} s on {gds}")
    dt = time.time() - t0
    log = (p.stdout or "") + (p.stderr or "")
    if p.returncode != 0 or not Path(report).is_file():
        err = [l for l in log.splitlines() if l.startswith("ERROR")]
        msg = err[0] if err else (log.strip().splitlines() or ["no output"])[-1]
        raise InputError(f"frame deck failed (exit {p.returncode}): {msg.replace('ERROR: ', '', 1)}")
    return dt, log


def read_frame_lyrdb(path, max_markers=5):
    """{rule: {"text", "count", "markers": [Marker], "all": [DBox]}} for every category of
    the frame lyrdb (rules with no markers included). Markers are flat, in um."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(path))
    out, by_id = {}, {}
    for c in db.each_category():
        by_id[c.rdb_id()] = c.name()
        out[c.name()] = {"text": c.description, "count": 0, "markers": [], "all": []}
    for item in db.each_item():
        r = out[by_id[item.category_id()]]
        r["count"] += 1
        for v in item.each_value():
            box = None
            if v.is_polygon():
                box = v.polygon().bbox()
            elif v.is_box():
                box = v.box()
            elif v.is_edge():
                box = v.edge().bbox()
            elif v.is_edge_pair():
                box = v.edge_pair().bbox()
            if box is not None:
                r["all"].append(box)
                if len(r["markers"]) < max_markers:
                    r["markers"].append(rpt.Marker(round(box.left, 4), round(box.bottom, 4),
                                                   round(box.right, 4), round(box.top, 4), "", "polygon"))
                break
    return out


def frame_section(gds, top, cell_dir, rules=None, max_markers=5):
    """Run the deck on one cell, keep frame.lyrdb in cell_dir, -> rpt.Section."""
    cell_dir = Path(cell_dir)
    cell_dir.mkdir(parents=True, exist_ok=True)
    section = rpt.Section("frame", "Frame deck (double-height DHSite cell frame)",
                          source=f"decks/frame.drc, rules {rules or 'pair_audit/frame_rules.json'}")
    t0 = time.time()
    lyrdb = cell_dir / "frame.lyrdb"
    try:
        dt, _ = run_deck(gds, top, lyrdb, rules)
        found = read_frame_lyrdb(lyrdb, max_markers)
        r = _rules() if not rules else __import__("json").loads(Path(rules).read_text())
        for rule in sorted(found, key=lambda k: (RULE_ORDER.index(k) if k in RULE_ORDER else 99, k)):
            f = found[rule]
            section.findings.append(rpt.Finding(
                rule=rule, layer=rule_group(rule, r), text=f["text"], set="frame", count=f["count"],
                markers=f["markers"], source="decks/frame.drc"))
        section.files["lyrdb"] = lyrdb.name
        bad = sum(f.count for f in section.findings)
        section.summary = {"frame": bad}
        section.headline = (f"{bad} frame violation(s) in "
                            f"{', '.join(f.rule for f in section.findings if f.count)}") if bad else \
            f"all {len(section.findings)} frame checks pass"
        section.notes.append(f"deck run time {dt:.1f} s")
    except InputError as e:
        section.error = str(e)
    section.time_s = time.time() - t0
    return section


def audit_cell(t, run_dir, opts):
    """Frame section for one target (drc.Target), merged into its cell report. -> Section."""
    cell_dir = Path(run_dir) / t.key
    section = frame_section(t.gds, t.cell, cell_dir, opts.rules, opts.markers)
    rpt.add_section(cell_dir, t.cell, t.gds, section, top=t.cell)
    return section


def audit(targets, run_dir, opts, progress=print):
    res = {}
    with ThreadPoolExecutor(max(1, min(opts.jobs, len(targets)))) as ex:
        futs = {ex.submit(audit_cell, t, run_dir, opts): t for t in targets}
        for i, f in enumerate(as_completed(futs), 1):
            t = futs[f]
            s = f.result()
            res[t.key] = s
            progress(f"frame [{i}/{len(targets)}] {t.cell}: {s.resolved_status()}"
                     + (f" ({s.error})" if s.error else f", {s.headline}"))
    return [res[t.key] for t in targets]


# ---------------------------------------------------------------- CLI

def add_arguments(p):
    p.add_argument("gds", nargs="*", help="GDS files to check (default: the project's cells)")
    p.add_argument("--cell", action="append", default=[], metavar="NAME",
                   help="only this cell (repeatable; with GDS files: a cell inside them)")
    g = p.add_mutually_exclusive_group()
    g.add_argument("--out", default=str(DEFAULT_OUT),
                   help=f"reports go to a new run folder here (default: {DEFAULT_OUT})")
    g.add_argument("--run", metavar="RUN_DIR",
                   help="add the frame section to the cell reports of this existing run folder")
    p.add_argument("--rules", help="frame rules JSON (default: pair_audit/frame_rules.json)")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="cells run in parallel")
    p.add_argument("--markers", type=int, default=5, help="marker locations listed per rule (default: 5)")


def run(args):
    from .drc import resolve_targets   # same target resolution as the kit DRC driver
    klayout_exe()
    if not DECK.is_file():
        raise InputError(f"frame deck not found: {DECK}")
    if args.rules and not Path(args.rules).is_file():
        raise InputError(f"--rules {args.rules}: no such file")
    if args.jobs < 1:
        raise InputError("--jobs must be at least 1")
    if args.run and not Path(args.run).is_dir():
        raise InputError(f"--run {args.run}: no such run folder")
    targets, errors = resolve_targets(args.gds, args.cell)
    for e in errors:
        print(f"pair-audit frame: error: {e}", file=sys.stderr)
    if not targets:
        return 2 if errors else 0
    if args.run:
        run_dir = Path(args.run)
        out = None
    else:
        out = Path(args.out)
        run_dir = rpt.new_run(out, "frame")
    print(f"pair-audit frame: {len(targets)} cell(s) -> {run_dir}", flush=True)
    sections = audit(targets, run_dir, args, progress=lambda s: print(s, flush=True))
    for t, s in zip(targets, sections):
        if s.error:
            msg = f"cell {t.cell} ({t.gds}): {s.error}"
            print(f"pair-audit frame: error: {msg}", file=sys.stderr)
            errors.append(msg)
    rpt.write_summary(run_dir, errors, title="pair-audit summary" if args.run else "pair-audit frame summary")
    if out is not None:
        rpt.set_latest(out, run_dir)
    bad = sum(s.resolved_status() == "violations" for s in sections)
    print(f"pair-audit frame: {len(sections)} cell(s): "
          f"{sum(s.resolved_status() == 'clean' for s in sections)} clean, {bad} with violations, "
          f"{len(errors)} error(s); summary {run_dir / 'summary.md'}")
    if errors:
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    from .cli import main
    sys.exit(main(["frame", *sys.argv[1:]]))

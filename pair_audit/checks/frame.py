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
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from pair_audit import FRAME_RULES, ROOT
from pair_audit import report as rpt
from pair_audit.kit import InputError, klayout_exe

DECK = ROOT / "decks" / "frame.drc"
RULES = FRAME_RULES
DEFAULT_OUT = ROOT / "runs" / "frame"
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
        "FR.bias": "Metal1", "FR.pin": "Metal1", "FR.edge": "prBoundary", "FR.grid": "Metal3",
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
    from pair_audit.runs import add_input_arguments
    add_input_arguments(p, "frame", schematic_help="not read by frame (accepted so that every check takes "
                                                   "the same arguments)")
    p.add_argument("--run", metavar="RUN_DIR",
                   help="add the frame section to the cell reports of this existing run folder (instead of --out)")
    p.add_argument("--rules", help="frame rules JSON (default: pair_audit/frame_rules.json)")
    p.add_argument("--markers", type=int, default=5, help="marker locations listed per rule (default: 5)")


def run(args):
    from pair_audit import runs
    from pair_audit.checks.drc import klayout_binary_version
    klayout_exe()
    klayout_binary_version()
    if not DECK.is_file():
        raise InputError(f"frame deck not found: {DECK}")
    if args.rules and not Path(args.rules).is_file():
        raise InputError(f"--rules {args.rules}: no such file")
    runs.check_jobs(args)
    if args.run and not Path(args.run).is_dir():
        raise InputError(f"--run {args.run}: no such run folder")
    # every top cell of each file, as drc does (the kit's stdcell GDS has 84)
    targets, errors = runs.resolve(args, "frame")
    for e in errors:
        print(f"pair-audit frame: error: {e}", file=sys.stderr)
    if not targets:
        return 2 if errors else 0
    run_dir, out = runs.run_folder(args, "frame")
    print(f"pair-audit frame: {len(targets)} cell(s), {min(args.jobs, len(targets))} at a time -> {run_dir}",
          flush=True)
    sections = audit(targets, run_dir, args, progress=runs.say)
    for t, s in zip(targets, sections):
        if s.error:
            msg = f"cell {t.cell} ({t.gds}): {s.error}"
            print(f"pair-audit frame: error: {msg}", file=sys.stderr)
            errors.append(msg)
    rpt.write_summary(run_dir, errors, title="pair-audit summary" if args.run else "pair-audit frame summary",
                      show_file=len(set(args.gds)) > 1)
    if out is not None:
        runs.close_run(run_dir, out)
    return runs.closing("frame", [s.resolved_status() for s in sections], errors, run_dir)


if __name__ == "__main__":
    from pair_audit.cli import main
    sys.exit(main(["frame", *sys.argv[1:]]))

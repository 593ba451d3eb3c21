"""`pair-audit` with no arguments: build the project's cells and audit each one.

One run folder (runs/audit/<run>/, never overwritten; `latest` points at the
newest) holds one report per cell with a section per check: the kit's DRC
(minimal and maximal sets), the frame deck, the kit's LVS with the npn13G2
table, and the CML checks. Exit 0 when every cell is clean, 1 when any check
finds something, 2 on bad input.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from . import CELLS_DIR, ROOT
from . import report as rpt
from .kit import InputError

DEFAULT_OUT = ROOT / "runs" / "audit"


def add_arguments(p):
    p.add_argument("--cell", action="append", default=[], metavar="NAME", help="audit only these cells")
    p.add_argument("--out", default=str(DEFAULT_OUT), help="folder of run folders")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="cells checked in parallel")
    p.add_argument("--no-sim", action="store_true", help="CML headroom without the DC operating points")


def _lvs_and_cml(t, run_dir, no_sim):
    from . import cml, lvs
    cell_dir = run_dir / t.key
    cdl = CELLS_DIR / t.cell / f"{t.cell}.cdl"
    spec = CELLS_DIR / t.cell / "spec.yaml"
    lines = []
    data = lvs.check(t.gds, t.cell, cdl, cell_dir)
    lines.append(f"lvs {t.cell}: {len(data['errors'])} error(s)")
    if spec.is_file():
        res = cml.audit(t.cell, t.gds, cdl, cml.load_spec(spec), cell_dir / "cml", do_sim=not no_sim, layout=True)
        sec, items = cml.to_section(t.cell, res, cell_dir / "cml")
        rpt.add_section(cell_dir, t.cell, t.gds, sec)
        lines.append(f"cml {t.cell}: {sec.headline}")
    return lines


def run(args):
    from . import drc, frame, rules_db
    drc.check_environment()
    targets, errors = drc.resolve_targets([], args.cell)
    for e in errors:
        print(f"pair-audit: error: {e}", file=sys.stderr)
    if not targets:
        raise InputError("no cells to audit" if not errors else errors[0])
    out = Path(args.out)
    run_dir = rpt.new_run(out, "audit")
    print(f"pair-audit: {len(targets)} cell(s) -> {run_dir}", flush=True)
    opts = SimpleNamespace(jobs=args.jobs, density=False, antenna=False, verify_minimal=False,
                           markers=5, timeout=1800, rules=None)
    catalog = rules_db.load_catalog(density=False, antenna=False)
    results = drc.audit(targets, run_dir, catalog, opts, progress=lambda s: print(s, flush=True))
    frame.audit(targets, run_dir, opts, progress=lambda s: print(s, flush=True))
    with ThreadPoolExecutor(max(1, min(args.jobs // 2 or 1, len(targets)))) as ex:
        for lines in ex.map(lambda t: _lvs_and_cml(t, run_dir, args.no_sim), targets):
            for line in lines:
                print(line, flush=True)
    errors += [r.error for r in results if r.error]
    rpt.write_summary(run_dir, errors, title="pair-audit summary")
    rpt.set_latest(out, run_dir)
    bad = sum((rpt.load_report(run_dir / t.key) or {}).get("status") != "clean" for t in targets)
    print(f"pair-audit: summary {run_dir / 'summary.md'}")
    if errors:
        return 2
    return 1 if bad else 0

"""`pair-audit shuttle`: one page saying whether a design is ready for an IHP
open-source shuttle.

    pair-audit shuttle [GDS] [--cell C] [--schematic S] [--out D] [--jobs N]   (runs/shuttle/<run>/)

Without a GDS it checks a project cell (--cell, built from source). A design
that is not one of the project's cells is a block: its sub-cells that are
project cells get the cell checks (frame, CML), and its DRC runs on a copy
filled by the kit's own filler (libs.tech/klayout/tech/scripts/filler.py) with
the density deck on. The kit's fill macros fill only inside a seal ring's
EdgeSeal (39/0) holes, so the copy gets a temporary EdgeSeal ring around the
die, removed again after the fill. Every row reuses an existing driver; this module only
orchestrates and judges:

  precheck DRC    kit run_drc.py: the rules of the kit's precheck (minimal) set
                  (pair_audit.checks.drc; classified by the kit-probed rule catalogue)
  full DRC        every main and extra (maximal) rule; with density after fill
                  for a block (a cell has no density: the rules are chip-global)
  antenna         the kit's antenna deck (same kit run, --antenna)
  LVS             kit run_lvs.py + the HBT report (pair_audit.checks.lvs); a block runs
                  --combine_devices --run_mode=deep as pair_audit.library.block does
  frame           decks/frame.drc on our cells (pair_audit.checks.frame)
  CML             CML.pair/bias/headroom/tie on our cells (pair_audit.checks.cml)
  symmetry        pair symmetry on extracted parasitics (pair_audit.checks.symmetry)
  emitter budget  npn13G2 emitters (Nx x m, every instance) from the LVS netlist,
                  against npn13G2.bR: at most 4000 per chip (main_rules.md 6.1.3)
  pin labels      as the shuttle prechecks do (Tiny Tapeout's precheck for
                  ihp-sg13g2, pin_label_purposes_overlapping_drawing): every
                  label on a .text purpose (n/25) of the top cell lies on the
                  drawing layer and on a .pin shape (n/2); every .pin shape lies
                  on drawing; every schematic port has a label in the top cell
  cell names      as the precheck's cell-name and top-cell checks: one top cell,
                  named as given; no '#' or '/' in any cell name; a prBoundary
                  (189/4) and no shape outside it

Writes <out>/<run>/<cell>/shuttle.md and shuttle.json (verdict line, one row
per check with its status and report) beside the cell's report.md, which holds
the checks' own sections. Exit 0 ready, 1 not ready, 2 bad input.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from pair_audit import BUILD_DIR, CELLS_DIR, ROOT
from pair_audit import report as rpt
from pair_audit.kit import InputError, klayout_exe, pdk_root

EMITTER_BUDGET = 4000          # npn13G2.bR, main_rules.md 6.1.3
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
PR_BOUNDARY = (189, 4)
EDGE_SEAL = (39, 0)
ROWS = ["precheck DRC", "full DRC", "antenna", "LVS", "frame", "CML", "symmetry", "emitter budget",
        "pin labels", "cell names"]
PASS, FAIL, NA, ERROR = "pass", "FAIL", "n/a", "ERROR"


def row(check, status, detail, report=""):
    return {"check": check, "status": status, "detail": detail, "report": report}


# ------------------------------------------------------------------------------- fill

def fill(gds, out):
    """The kit's filler.py (KLayout batch) on a copy of gds -> out.

    The kit's fill macros fill only inside the holes of EdgeSeal (39/0), i.e.
    inside a chip's seal ring: on a block without one they add nothing. The copy
    handed to the filler gets an EdgeSeal ring just outside the design's
    bounding box (the die of the block); the ring is removed from the filled
    result, so DRC sees the design and the kit's fill only."""
    import klayout.db as kdb
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    script = pdk_root() / "libs.tech/klayout/tech/scripts/filler.py"
    if not script.is_file():
        raise InputError(f"kit filler not found: {script}")
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise InputError(f"{gds}: the filler needs one top cell, found {len(tops)}")
    top = tops[0]
    seal = ly.layer(*EDGE_SEAL)
    die = top.bbox()
    ring = kdb.Region(die.enlarged(round(1.0 / ly.dbu), round(1.0 / ly.dbu))) - kdb.Region(die)
    top.shapes(seal).insert(ring)
    sealed = Path(out).with_name(Path(out).stem + "_sealed.gds")
    ly.write(str(sealed))
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK=pdk_root().name)
    p = subprocess.run([klayout_exe(), "-n", "sg13g2", "-zz", "-r", str(script), "-rd", f"output_file={out}", str(sealed)],
                       capture_output=True, text=True, env=env, timeout=1800)
    Path(out).with_suffix(".log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not Path(out).is_file():
        raise InputError(f"kit filler failed (exit {p.returncode}): {(p.stdout + p.stderr).strip().splitlines()[-1:]}")
    ly = kdb.Layout()
    ly.read(str(out))
    li = ly.find_layer(*EDGE_SEAL)
    if li is not None:
        for c in ly.each_cell():
            c.shapes(li).clear()
    ly.write(str(out))
    sealed.unlink()
    return Path(out)


def fill_shapes(gds):
    """Number of fill shapes (datatype 22) in gds, every instance counted."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cells()[0]
    return sum(sum(1 for _ in top.begin_shapes_rec(li).each())
               for li in ly.layer_indexes() if ly.get_info(li).datatype == 22)


DENSITY_LAYERS = {   # rule: (name, drawing, filler, slit, min %) as the kit's density.drc reads them
    "AFil.g": ("Activ", (1, 0), (1, 22), None, 35), "GFil.g": ("GatPoly", (5, 0), (5, 22), None, 15),
    "M1.j": ("Metal1", (8, 0), (8, 22), (8, 24), 35), "M2.j": ("Metal2", (10, 0), (10, 22), (10, 24), 35),
    "M3.j": ("Metal3", (30, 0), (30, 22), (30, 24), 35), "M4.j": ("Metal4", (50, 0), (50, 22), (50, 24), 35),
    "M5.j": ("Metal5", (67, 0), (67, 22), (67, 24), 35),
    "TM1.c": ("TopMetal1", (126, 0), (126, 22), (126, 24), 25), "TM2.c": ("TopMetal2", (134, 0), (134, 22), (134, 24), 25),
}


def densities(gds):
    """{rule: (layer, percent, min percent)}: each global-density layer's area
    (drawing + fill - slits, as the kit's density.drc joins them) over the chip
    area the deck takes (prBoundary 189/0 if present, else the layout extent)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cells()[0]

    def reg(ld):
        li = ly.find_layer(*ld) if ld else None
        return kdb.Region(top.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
    pr = reg((189, 0))
    chip = pr.area() if not pr.is_empty() else top.bbox().area()
    out = {}
    for rule, (name, drw, fil, slit, lim) in DENSITY_LAYERS.items():
        a = ((reg(drw) | reg(fil)) - reg(slit)).area()
        out[rule] = (name, round(100.0 * a / chip, 1), lim)
    return out


# ------------------------------------------------------------------------------- rows

def drc_rows(gds, cell, cell_dir, block, verify_minimal=False):
    """One kit DRC run (pair_audit.checks.drc.audit_cell; density on a filled block, antenna):
    rows precheck DRC, full DRC, antenna."""
    from pair_audit.checks import drc, rules_db
    src = gds
    if block:
        src = fill(gds, cell_dir / "fill" / f"{cell}_filled.gds")
    cat = rules_db.load_catalog(density=block, antenna=True)
    opts = SimpleNamespace(jobs=1, parallel=1, density=block, antenna=True, verify_minimal=verify_minimal,
                           markers=5, timeout=3600, rules=None)
    res = drc.audit_cell(drc.Target(cell, Path(src), key=cell_dir.name), cell_dir.parent, cat, opts)
    rep = "report.md#kit-drc-minimal-and-maximal-sets"
    if res.error:
        return [row(r, ERROR, res.error, rep) for r in ("precheck DRC", "full DRC", "antenna")]
    by_set = {}
    for rule, n in res.rules.items():
        s = rules_db.describe(cat, rule)["set"]
        by_set.setdefault(s, {})[rule] = n

    def fmt(d):
        return ", ".join(f"{k} {v}" for k, v in sorted(d.items()))
    mini = by_set.get(rules_db.MINIMAL, {})
    ant = by_set.get(rules_db.ANTENNA, {})
    full = {k: v for s, d in by_set.items() if s != rules_db.ANTENNA for k, v in d.items()}
    on = (f"on the kit-filled copy ({Path(src).name}, {fill_shapes(src)} fill shapes)" if block
          else "(a cell: no density, the rules are chip-global)")
    return [
        row("precheck DRC", FAIL if mini else PASS,
            (f"{sum(mini.values())} marker(s): {fmt(mini)}" if mini else "no precheck-set marker") + f" {on}", rep),
        row("full DRC", FAIL if full else PASS,
            (f"{sum(full.values())} marker(s): {fmt(full)}" if full else "no marker in the main and extra sets")
            + (", density included" if block else "") + f" {on}", rep),
        row("antenna", FAIL if ant else PASS, f"{sum(ant.values())} marker(s): {fmt(ant)}" if ant
            else "no antenna marker (kit antenna deck)", rep),
    ]


def lvs_rows(gds, cell, cdl, cell_dir, block):
    """Kit LVS (pair_audit.checks.lvs.check) and the emitter budget from its netlist."""
    from pair_audit.checks import lvs
    flags = ["--combine_devices", "--run_mode=deep"] if block else []
    data = lvs.check(gds, cell, cdl, cell_dir, flags)
    rep = "report.md#lvs-kit-sg13g2lvs--hbt-emitter-report"
    if data.get("lvsdb") is None:
        return [row("LVS", ERROR, data["errors"][0]["text"], rep), row("emitter budget", ERROR, "no LVS netlist", rep)]
    ok = data["kit"]["verdict"] == "match" and not data["errors"]
    r1 = row("LVS", PASS if ok else FAIL, f"kit LVS {data['kit']['verdict']}, {len(data['errors'])} error(s)"
             + (": " + "; ".join(e["text"] for e in data["errors"][:3]) if data["errors"] else "")
             + (f" ({' '.join(flags)})" if flags else ""), rep)
    n, per = emitters(cell_dir / data["lvsdb_rel"], cell)
    r2 = row("emitter budget", PASS if n <= EMITTER_BUDGET else FAIL,
             f"{n} npn13G2 emitter(s) of {EMITTER_BUDGET} per chip (npn13G2.bR), {100 * n / EMITTER_BUDGET:.2f} %"
             + (": " + ", ".join(f"{k} {v}" for k, v in sorted(per.items())) if per else ""), rep)
    return [r1, r2]


def emitters(lvsdb, cell):
    """Sum of Nx x m over every npn13G2 of the layout netlist, every instance counted.
    -> (total, {circuit: emitters per instance x instances})."""
    import klayout.db as kdb
    l = kdb.LayoutVsSchematic()
    l.read(str(lvsdb))
    nl = l.netlist()
    top = nl.circuit_by_name(cell) or next(c for c in nl.each_circuit() if c.name.upper() == cell.upper())
    mult = {}

    def m(c):
        if c.cell_index in mult:
            return mult[c.cell_index]
        if c.name == top.name:
            v = 1
        else:
            v = sum(m(ref.circuit()) for ref in c.each_ref())
        mult[c.cell_index] = v
        return v
    total, per = 0, {}
    for c in nl.each_circuit():
        own = 0
        for d in c.each_device():
            if d.device_class().name.upper() == "NPN13G2":
                own += int(round(d.parameter("Nx") or 1)) * int(round(d.parameter("m") or 1))
        if own:
            k = m(c)
            total += own * k
            per[c.name] = own * k
    return total, per


def our_cells(gds, cell, block):
    """Project cells to run the cell checks on: the cell itself, or a block's sub-cells."""
    from pair_audit.library.cells import cell_names
    from pair_audit.checks.lvs import top_cells
    names = set(cell_names())
    if not block:
        return [cell]
    return sorted(n for n in top_cells(gds) if n in names and n != cell)


def frame_row(gds, cells, cell_dir):
    from pair_audit.checks import frame
    if not cells:
        return row("frame", NA, "no project cell in the design")
    bad, err = [], []
    for c in cells:
        d = cell_dir if len(cells) == 1 and c == cell_dir.name else cell_dir / "cells" / c
        sec = frame.frame_section(gds, c, d)
        rpt.add_section(d, c, gds, sec, top=c)
        if sec.error:
            err.append(f"{c}: {sec.error}")
        elif sec.resolved_status() != "clean":
            bad.append(f"{c}: {sec.headline}")
    rep = "report.md" if cells == [cell_dir.name] else "cells/<cell>/report.md"
    if err:
        return row("frame", ERROR, "; ".join(err), rep)
    return row("frame", FAIL if bad else PASS, "; ".join(bad) if bad else f"{len(cells)} cell(s) pass: {', '.join(cells)}", rep)


def cml_row(gds, cells, cell_dir, jobs):
    from pair_audit.checks import cml
    if not cells:
        return row("CML", NA, "no project cell in the design")

    def one(c):
        d = cell_dir if c == cell_dir.name else cell_dir / "cells" / c
        cdl = CELLS_DIR / c / f"{c}.cdl"
        spec = CELLS_DIR / c / "spec.yaml"
        if not spec.is_file():
            return c, "n/a", "no spec.yaml"
        res = cml.audit(c, gds, cdl, cml.load_spec(spec), d / "cml", layout=True)
        sec, items = cml.to_section(c, res, d / "cml")
        rpt.add_section(d, c, gds, sec, top=c)
        return c, ("error" if sec.error else "fail" if items else "pass"), sec.error or sec.headline
    with ThreadPoolExecutor(max(1, min(jobs, len(cells)))) as ex:
        got = list(ex.map(one, cells))
    bad = [f"{c}: {h}" for c, s, h in got if s == "fail"]
    rep = "report.md#cml-checks-pair-bias-headroom-tie" if cells == [cell_dir.name] else "cells/<cell>/report.md"
    err = [f"{c}: {h}" for c, s, h in got if s == "error"]
    if err:
        # a DC operating point ngspice did not find: the check did not complete
        return row("CML", ERROR, "; ".join(err), rep)
    return row("CML", FAIL if bad else PASS, "; ".join(bad) if bad else
               f"{sum(s == 'pass' for _, s, _ in got)} cell(s) pass: {', '.join(c for c, s, _ in got if s == 'pass')}", rep)


def symmetry_row(gds, cell, cdl, cell_dir):
    from pair_audit.checks import symmetry
    sec, data = symmetry.check(gds, cell, cdl, cell_dir)
    rpt.add_section(cell_dir, cell, gds, sec, top=cell)
    rep = "report.md#pair-symmetry-extracted-parasitics"
    if sec.error:
        return row("symmetry", ERROR, sec.error, rep)
    bad = [r for r in data.get("pairs", []) if r["findings"]]
    if not data.get("pairs"):
        return row("symmetry", PASS, sec.headline, rep)
    detail = (f"{len(bad)} of {len(data['pairs'])} pair(s) off the limits: "
              + ", ".join(f"{r['p']}/{r['n']} {r['total_diff'][0]:.2f} fF ({r['total_diff'][1]:.0f} %)"
                          for r in sorted(bad, key=lambda r: -r["total_diff"][0])[:6])
              + (" ..." if len(bad) > 6 else "")) if bad else sec.headline
    return row("symmetry", FAIL if bad else PASS, detail, rep)


def pin_label_row(gds, cell, cdl):
    """Labels on the .text purposes of the top cell on drawing and on a .pin shape;
    .pin shapes on drawing; every schematic port labelled."""
    import klayout.db as kdb
    from pair_audit.library.sim import cdl_ports
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    probs, labels = [], {}
    for name, l in METALS.items():
        draw = kdb.Region(top.begin_shapes_rec(ly.find_layer(l, 0))) if ly.find_layer(l, 0) is not None else kdb.Region()
        li_pin = ly.find_layer(l, 2)
        pins = kdb.Region(top.begin_shapes_rec(li_pin)) if li_pin is not None else kdb.Region()
        off = pins - draw
        if not off.is_empty():
            b = off.bbox().to_dtype(ly.dbu)
            probs.append(f"{name}.pin off {name} drawing at {b}")
        li_t = ly.find_layer(l, 25)
        if li_t is None:
            continue
        for s in top.shapes(li_t).each(kdb.Shapes.STexts):
            t = s.text
            labels.setdefault(t.string.upper(), []).append(name)
            pt = kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)
            if (draw & kdb.Region(pt)).is_empty():
                probs.append(f"label {t.string} ({name}.text) not on {name} drawing at "
                             f"({t.x * ly.dbu:.3f}, {t.y * ly.dbu:.3f})")
            elif (pins & kdb.Region(pt)).is_empty():
                probs.append(f"label {t.string} ({name}.text) on no {name}.pin shape at "
                             f"({t.x * ly.dbu:.3f}, {t.y * ly.dbu:.3f})")
    ports = cdl_ports(Path(cdl).read_text(), cell)
    missing = [p for p in ports if p.upper() not in labels]
    if missing:
        probs.append(f"schematic port(s) without a label in {cell}: {', '.join(missing)}")
    n = sum(len(v) for v in labels.values())
    return row("pin labels", FAIL if probs else PASS,
               "; ".join(probs[:6]) + (f" ... {len(probs) - 6} more" if len(probs) > 6 else "") if probs
               else f"{n} label(s) on drawing and .pin shapes, every one of {len(ports)} schematic port(s) labelled")


def cell_name_row(gds, cell):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    probs = []
    tops = [c.name for c in ly.top_cells()]
    if tops != [cell]:
        probs.append(f"top cell(s) {', '.join(tops)}: expected exactly {cell}")
    bad = [c.name for c in ly.each_cell() if "#" in c.name or "/" in c.name]
    if bad:
        probs.append(f"cell name(s) with '#' or '/': {', '.join(bad[:5])}")
    top = ly.cell(cell)
    li = ly.find_layer(*PR_BOUNDARY)
    if li is None or top is None or kdb.Region(top.begin_shapes_rec(li)).is_empty():
        probs.append(f"no prBoundary ({PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}) in {cell}")
    else:
        bb = kdb.Region(top.begin_shapes_rec(li)).bbox()
        if not top.bbox().inside(bb):
            probs.append(f"shapes outside the prBoundary {bb.to_dtype(ly.dbu)}: cell extent {top.dbbox()}")
    return row("cell names", FAIL if probs else PASS, "; ".join(probs) if probs else
               f"one top cell {cell}, {ly.cells()} cell name(s) clean, everything inside the prBoundary")


# ------------------------------------------------------------------------------- driver

def check(gds, cell, cdl, cell_dir, jobs=4, verify_minimal=False, block=None):
    """Every row for one design. -> dict(verdict, ready, rows, times)."""
    from pair_audit.library.cells import cell_names
    cell_dir = Path(cell_dir)
    cell_dir.mkdir(parents=True, exist_ok=True)
    if block is None:
        block = cell not in cell_names()
    cells = our_cells(gds, cell, block)
    t0 = time.monotonic()
    times = {}

    def timed(name, names, fn, *a):
        """Run one driver; a bad input or a crash is an ERROR row for each of its checks."""
        t = time.monotonic()
        try:
            out = fn(*a)
        except InputError as e:
            out = [row(n, ERROR, str(e)) for n in names]
        except Exception as e:          # a check that crashed is an ERROR row, not a traceback
            out = [row(n, ERROR, f"{type(e).__name__}: {e}") for n in names]
        times[name] = round(time.monotonic() - t, 1)
        return out if isinstance(out, list) else [out]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = [ex.submit(timed, "DRC", ["precheck DRC", "full DRC", "antenna"], drc_rows, gds, cell, cell_dir, block,
                          verify_minimal),
                ex.submit(timed, "LVS", ["LVS", "emitter budget"], lvs_rows, gds, cell, cdl, cell_dir, block),
                ex.submit(timed, "symmetry", ["symmetry"], symmetry_row, gds, cell, cdl, cell_dir),
                ex.submit(timed, "CML", ["CML"], cml_row, gds, cells, cell_dir, max(1, jobs // 2)),
                ex.submit(timed, "frame", ["frame"], frame_row, gds, cells, cell_dir)]
        rows = [r for f in futs for r in f.result()]
    rows += [timed("pin labels", ["pin labels"], pin_label_row, gds, cell, cdl)[0],
             timed("cell names", ["cell names"], cell_name_row, gds, cell)[0]]
    order = {r: i for i, r in enumerate(ROWS)}
    rows.sort(key=lambda r: order.get(r["check"], 99))
    bad = [r["check"] for r in rows if r["status"] in (FAIL, ERROR)]
    ready = not bad
    verdict = ("READY for an IHP open-source shuttle: every check passes" if ready else
               f"NOT READY for an IHP open-source shuttle: {len(bad)} of {len(rows)} checks fail ({', '.join(bad)})")
    times["total"] = round(time.monotonic() - t0, 1)
    data = {"schema": "pair-audit/shuttle/1", "design": cell, "gds": str(gds), "schematic": str(cdl),
            "kind": "block" if block else "cell", "cells_checked": cells, "ready": ready, "verdict": verdict,
            "rows": rows, "times_s": times}
    (cell_dir / "shuttle.json").write_text(json.dumps(data, indent=1) + "\n")
    (cell_dir / "shuttle.md").write_text(to_markdown(data))
    return data


def to_markdown(d):
    L = [f"# {d['design']}: shuttle readiness", "", f"**{d['verdict']}**", "",
         f"{d['kind'].capitalize()} `{d['gds']}`, schematic `{d['schematic']}`"
         + (f"; our cells in it: {', '.join(d['cells_checked'])}" if d["kind"] == "block" else "") + ".", "",
         "| check | status | detail | report |", "|---|---|---|---|"]
    for r in d["rows"]:
        L.append(f"| {r['check']} | {r['status']} | {rpt._md(r['detail'])} | "
                 + (f"[{r['report'].split('#')[0]}]({r['report']})" if r["report"] else "-") + " |")
    L += ["", "Times (s): " + ", ".join(f"{k} {v}" for k, v in d["times_s"].items()), "",
          "Checks as `pair-audit shuttle` runs them: pair_audit/checks/shuttle.py (module docstring).", ""]
    return "\n".join(L)


def add_arguments(p):
    from pair_audit.runs import add_input_arguments
    add_input_arguments(p, "shuttle", jobs_help="checks run in parallel")
    p.add_argument("--verify-minimal", action="store_true", help="also run the kit's --precheck_drc and compare")
    p.add_argument("--json", action="store_true", help="print the page's JSON (and nothing else on stdout)")


def run(args):
    from pair_audit import runs
    from pair_audit.checks.drc import check_environment
    from pair_audit.checks.lvs import schematic_for
    check_environment()
    runs.check_jobs(args)
    if not args.gds and not args.cell:
        raise InputError("give a GDS or --cell (one design per page)")
    if len(args.gds) > 1 or len(args.cell) > 1:
        raise InputError("one design per page: give one GDS and at most one --cell")
    targets, errors = runs.resolve(args, "shuttle", one_top=True)
    if errors:
        raise InputError(errors[0])
    if len(targets) != 1:
        raise InputError("no design to check")
    t = targets[0]
    cdl = schematic_for(t.cell, args.schematic)
    out = Path(args.out)
    run_dir = runs.open_run(out, "shuttle")
    say = (lambda *a, **k: None) if args.json else runs.say
    say(f"pair-audit shuttle: {t.cell} -> {run_dir}")
    data = check(t.gds, t.cell, cdl, run_dir / t.key, jobs=args.jobs, verify_minimal=args.verify_minimal)
    runs.close_run(run_dir, out)
    if args.json:
        print(json.dumps(data, indent=1))
    else:
        print(data["verdict"])
        for r in data["rows"]:
            print(f"  {r['check']:15s} {r['status']:5s} {r['detail']}")
        print(f"pair-audit shuttle: page {run_dir / t.key / 'shuttle.md'}; run folder {run_dir}")
    if any(r["status"] == ERROR for r in data["rows"]):
        return 2
    return 0 if data["ready"] else 1


if __name__ == "__main__":
    from pair_audit.cli import main
    sys.exit(main(["shuttle", *sys.argv[1:]]))

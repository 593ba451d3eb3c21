"""Benchmark: `pair-audit drc` on N cells against one plain run_drc.py call per cell.

    .venv/bin/python bench/drc_batch.py [--jobs N] [--plain-jobs 1] [--keep DIR]

Cells: the project's cells (cells/*/layout.py, built from source) plus the DRC
test layouts tests/cases/drc_*.py (the crash case excluded). Both ways run the
same maximal set (main deck + extra rules, --no_density). The benchmark checks
that both find the same violations (rule -> count per cell, read from the
driver's report.json and from the plain run's lyrdb) and prints the wall-time
ratio. The driver's rule catalogue is loaded (built if missing) before timing,
as it is cached between runs.
"""
import argparse
import importlib.util
import json
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "ihp-sg13g2")
os.environ.setdefault("PYTHON_EXE", sys.executable)
from pair_audit.runs import cpus  # noqa: E402


def case_gds(name, out_dir):
    import klayout.db as kdb
    spec = importlib.util.spec_from_file_location(f"case_{name}", ROOT / "tests/cases" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = mod.build(ly)
    path = Path(out_dir) / f"{name}.gds"
    ly.write(str(path))
    return path, top.name


def collect(work):
    from pair_audit.cells import build_cell, cell_names
    items = []
    for n in cell_names():
        try:
            items.append((build_cell(n, work / "cells"), n))
        except Exception as e:  # a cell under construction by someone else
            print(f"skip project cell {n}: build failed: {str(e).splitlines()[0] if str(e) else e}")
    (work / "cases").mkdir(exist_ok=True)
    for p in sorted((ROOT / "tests/cases").glob("drc_*.py")):
        if p.stem != "drc_crash":
            items.append(case_gds(p.stem, work / "cases"))
    return items


def plain_run(gds, cell, run_dir):
    from pair_audit.drc import read_lyrdb
    from pair_audit.kit import drc_script, kit_python
    cmd = [kit_python(), str(drc_script()), f"--path={gds}", f"--topcell={cell}", "--no_density",
           f"--run_dir={run_dir}"]
    t0 = time.time()
    proc = subprocess.run(cmd, capture_output=True, text=True)
    dt = time.time() - t0
    dbs = sorted(Path(run_dir).glob("*_full.lyrdb")) or sorted(Path(run_dir).glob("*.lyrdb"))
    if not dbs:
        return dt, None, proc.returncode
    found = {k: v["count"] for k, v in read_lyrdb(dbs[0], cell, 0).items() if v["count"]}
    return dt, found, proc.returncode


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=cpus(), help="driver --jobs (default: cores)")
    ap.add_argument("--plain-jobs", type=int, default=1,
                    help="plain run_drc.py calls at once (default 1: one after the other)")
    ap.add_argument("--keep", help="keep the work folder here instead of a temporary one")
    a = ap.parse_args()

    from pair_audit import rules_db
    tmp = None
    if a.keep:
        work = Path(a.keep)
        work.mkdir(parents=True, exist_ok=True)
    else:
        tmp = tempfile.TemporaryDirectory(prefix="pa-bench-drc-")
        work = Path(tmp.name)
    items = collect(work)
    print(f"{len(items)} cells: {', '.join(c for _, c in items)}")
    t0 = time.time()
    rules_db.load_catalog()
    print(f"rule catalogue ready in {time.time() - t0:.1f} s (cached after the first run)")

    # driver
    out = work / "driver"
    t0 = time.time()
    proc = subprocess.run([sys.executable, "-m", "pair_audit.cli", "drc", *[str(g) for g, _ in items],
                           "--out", str(out), "--jobs", str(a.jobs)], capture_output=True, text=True, cwd=ROOT)
    t_driver = time.time() - t0
    print(proc.stdout.rstrip())
    if proc.returncode not in (0, 1):
        print(proc.stderr.rstrip())
        print(f"driver failed with exit {proc.returncode}")
        return 2
    run = (out / "latest").resolve()
    driver = {}
    for p in run.glob("*/report.json"):
        rep = json.loads(p.read_text())
        driver[rep["cell"]] = {r["rule"]: r["count"] for g in rep["sections"]["drc"]["groups"]
                               for r in g["rules"] if r["count"]}

    # plain: one run_drc.py call per cell
    t0 = time.time()
    with ThreadPoolExecutor(max(1, a.plain_jobs)) as ex:
        futs = [ex.submit(plain_run, g, c, work / "plain" / c) for g, c in items]
        plain = [f.result() for f in futs]
    t_plain = time.time() - t0

    same = True
    print(f"\n{'cell':24s} {'plain s':>8s}  violations (plain)  match")
    for (g, c), (dt, found, rc) in zip(items, plain):
        ok = found is not None and found == driver.get(c)
        same &= ok
        shown = ", ".join(f"{k} x{v}" for k, v in sorted((found or {}).items())) or ("clean" if found == {} else f"no lyrdb (exit {rc})")
        print(f"{c:24s} {dt:8.1f}  {shown[:60]:40s} {'yes' if ok else 'NO: driver ' + str(driver.get(c))}")
    print(f"\ncells: {len(items)}; driver --jobs {a.jobs}: {t_driver:.1f} s; plain run_drc.py x{len(items)} "
          f"({a.plain_jobs} at a time): {t_plain:.1f} s")
    print(f"wall-time ratio driver/plain = {t_driver / t_plain:.2f} (speed-up {t_plain / t_driver:.2f}x); "
          f"same violations: {'yes' if same else 'NO'}")
    try:
        load = os.getloadavg()
        print(f"machine: {cpus()} CPUs, load average {load[0]:.1f} at the end")
    except OSError:
        pass
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())

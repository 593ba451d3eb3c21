"""Run the kit's own scripts (run_drc.py, run_lvs.py) without a person at the screen."""
import subprocess
from pathlib import Path

from .kit import drc_script, kit_python, lvs_script


def run_drc(gds, cell, run_dir, flags=(), timeout=1800):
    """Run the kit's run_drc.py; return (CompletedProcess, path of the lyrdb or None)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit_python(), str(drc_script()), f"--path={gds}", f"--topcell={cell}",
           f"--run_dir={run_dir}", *flags]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    return proc, (dbs[0] if dbs else None)


def run_lvs(gds, cell, netlist, run_dir, flags=(), timeout=900):
    """Run the kit's run_lvs.py; return (CompletedProcess, path of the lvsdb or None)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit_python(), str(lvs_script()), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={cell}", f"--run_dir={run_dir}", *flags]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    return proc, (dbs[0] if dbs else None)


def lyrdb_error_count(path):
    """Total number of markers in a kit lyrdb."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(path))
    return db.num_items()

"""The abutment array builder: shape of the array and bad input."""
import subprocess
import sys

import klayout.db as kdb

from pair_audit.array import build_array, cell_width
from pair_audit.draw import CELL_H


def test_array_rows_and_mirrors(cell_gds):
    g = cell_gds("cml_buf_1")
    src = kdb.Layout()
    src.read(str(g))
    w, h = cell_width(src, src.top_cells()[0])
    ly, top = build_array([g], copies=4)
    box = top.dbbox()
    assert abs(box.width() - 4 * w) < 0.5 and abs(box.height() - 2 * CELL_H) < 0.5
    trans = sorted((round(i.dbbox().left, 3), round(i.dcplx_trans.disp.y, 3),
                    i.dcplx_trans.is_mirror(), round(i.dcplx_trans.angle)) for i in top.each_inst())
    assert len(trans) == 8
    lower = [t for t in trans if t[1] == 0]
    upper = [t for t in trans if t[1] != 0]
    # lower row: R0 and mirrored about the vertical axis, alternating
    assert [t[2] for t in lower] == [False, True, False, True]
    # upper row: mirrored about x (plain M0, or R180 for the MY copies), sharing the VSS rail
    assert all(abs(t[1] - 2 * CELL_H) < 1e-6 for t in upper)
    assert [(t[2], t[3]) for t in upper] == [(True, 0), (False, 180), (True, 0), (False, 180)]


def test_array_bad_input(tmp_path):
    p = subprocess.run([sys.executable, "-m", "pair_audit.array", str(tmp_path / "nope.gds"),
                        "-o", str(tmp_path / "a.gds")], capture_output=True, text=True)
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "no such GDS" in p.stderr
    assert not (tmp_path / "a.gds").exists()

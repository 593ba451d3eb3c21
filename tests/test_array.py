"""The abutment array builder: shape of the array and bad input."""
import subprocess
import sys

import klayout.db as kdb

from pair_audit.library.array import build_array, cell_width
from pair_audit.library.draw import CELL_H


def test_array_rows_and_mirrors(cell_gds):
    g = cell_gds("cml_buf_1")
    src = kdb.Layout()
    src.read(str(g))
    w, h = cell_width(src, src.top_cells()[0])
    ly, top = build_array([g], copies=4)
    box = top.dbbox()
    assert abs(box.width() - 4 * w) < 0.5 and abs(box.height() - 3 * CELL_H) < 0.5
    assert abs(box.bottom + CELL_H) < 0.5
    trans = sorted((round(i.dbbox().left, 3), round(i.dbbox().center().y / CELL_H - 0.5),
                    i.dcplx_trans.is_mirror(), round(i.dcplx_trans.angle)) for i in top.each_inst())
    assert len(trans) == 12
    middle = [t for t in trans if t[1] == 0]
    upper = [t for t in trans if t[1] == 1]
    below = [t for t in trans if t[1] == -1]
    # middle row: R0, MY, R0, R0: right edges meet (R0|MY), left edges meet (MY|R0),
    # and a right edge meets a left edge (R0|R0)
    assert [t[2] for t in middle] == [False, True, False, False]
    # rows above and below: mirrored about x (plain M0, or R180 for the MY
    # copies), sharing the VSS rail at the top edges and at the bottom edges
    assert [(t[2], t[3]) for t in upper] == [(True, 0), (False, 180), (True, 0), (True, 0)]
    assert [(t[2], t[3]) for t in below] == [(True, 0), (False, 180), (True, 0), (True, 0)]


def test_array_schematic(cell_gds, tmp_path):
    """One hand schematic per placed instance: VSS one net, VCC one per row, every other
    pin a net of its own."""
    import re
    from pair_audit.library.array import array_schematic, write_array
    arr, top = write_array([cell_gds("cml_buf_1")], tmp_path / "a.gds", copies=4)
    text = array_schematic(arr, top, tmp_path / "a.cdl").read_text()
    assert ".SUBCKT cml_buf_1 A_P A_N Z_P Z_N VB VCC VSS" in text
    insts = re.findall(r"^X(\d+) (.*) cml_buf_1$", text, re.M)
    assert len(insts) == 12
    nets = [n.split() for _, n in insts]
    assert {n[6] for n in nets} == {"VSS"}
    assert len({n[5] for n in nets}) == 3 and all(n[5].startswith("VCC_row") for n in nets)
    signal = [x for n in nets for x in n[:5]]
    assert len(set(signal)) == 12 * 5, "no signal net shared between two instances"


def test_array_bad_input(tmp_path):
    p = subprocess.run([sys.executable, "-m", "pair_audit.library.array", str(tmp_path / "nope.gds"),
                        "-o", str(tmp_path / "a.gds")], capture_output=True, text=True)
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "no such GDS" in p.stderr
    assert not (tmp_path / "a.gds").exists()

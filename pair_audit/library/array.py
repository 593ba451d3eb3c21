"""Abutment arrays: place cells side by side the way a placer may, to check that
their edges abut cleanly (kit DRC on the array, and the kit LVS of the array
against one hand schematic per instance, array_schematic, which sees two nets
of two cells merged where their shapes touch across an edge).

For each input GDS (one cell each: a library cell, a fill cell ...) the array
holds `copies` instances in a row, plain (R0) or mirrored about the vertical
axis (MY) in the cycle R0, MY, R0, R0 (MIRRORED), so that each side edge meets
its own mirror image (R0|MY: the right edges meet; MY|R0: the left edges meet)
and the other side edge (R0|R0: a right edge against a left edge, as a placer
leaves two cells in their row's orientation); a second row above it mirrored
about the x axis (MX / R180), so the two rows share the VSS rail at y = cell
height (the cells' top edges meet), and a third row below it, mirrored the
same way, sharing the VSS rail at y = 0 (the cells' bottom edges meet), as
alternating R0/MX placement rows put them. The cells of all inputs follow each
other along the same rows, so a later cell also abuts the previous one.

Cell widths come from the prBoundary (189/4) shape.
"""
import sys
from pathlib import Path

import klayout.db as kdb

from pair_audit.library.draw import CELL_H, frame
from pair_audit.kit import InputError


def _read_top(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no such GDS: {path}")
    ly = kdb.Layout()
    ly.read(str(path))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: expected one top cell, found {len(tops)}")
    return ly, tops[0]


def cell_width(ly, cell):
    l, d = frame()["boundary_layer"]
    li = ly.find_layer(l, d)
    if li is None:
        raise InputError(f"cell {cell.name} has no prBoundary ({l}/{d})")
    box = kdb.Region(cell.begin_shapes_rec(li)).bbox().to_dtype(ly.dbu)
    if box.empty():
        raise InputError(f"cell {cell.name} has no prBoundary ({l}/{d})")
    return box.width(), box.height()


# copy i of a cell is mirrored about the vertical axis when MIRRORED[i % 4]
MIRRORED = (False, True, False, False)


def build_array(gds_files, copies=4, name="abut_array"):
    """Return (layout, top cell) holding the abutment array of the given GDS files."""
    if copies < 1:
        raise InputError("an abutment array needs at least 1 copy per cell")
    out = kdb.Layout()
    out.dbu = 0.001
    top = out.create_cell(name)
    x = 0.0
    for f in gds_files:
        src, st = _read_top(f)
        w, h = cell_width(src, st)
        if abs(h - CELL_H) > 1e-6:
            raise InputError(f"{f}: cell height {h} is not {CELL_H}")
        c = out.create_cell(st.name)
        c.copy_tree(st)
        for i in range(copies):
            mirror_y = MIRRORED[i % len(MIRRORED)]
            # lower row: R0 / MY (mirror about the vertical axis)
            t0 = kdb.DTrans(kdb.DTrans.M90, x + w, 0) if mirror_y else kdb.DTrans(x, 0)
            # upper row: mirrored about x, VSS rail shared at y = CELL_H
            t1 = kdb.DTrans(kdb.DTrans.R180, x + w, 2 * CELL_H) if mirror_y \
                else kdb.DTrans(kdb.DTrans.M0, x, 2 * CELL_H)
            # row below: mirrored about x, VSS rail shared at y = 0 (bottom edges meet)
            tb = kdb.DTrans(kdb.DTrans.R180, x + w, 0) if mirror_y else kdb.DTrans(kdb.DTrans.M0, x, 0)
            top.insert(kdb.DCellInstArray(c.cell_index(), t0))
            top.insert(kdb.DCellInstArray(c.cell_index(), t1))
            top.insert(kdb.DCellInstArray(c.cell_index(), tb))
            x += w
    return out, top


def write_array(gds_files, out_path, copies=4, name="abut_array"):
    ly, top = build_array(gds_files, copies, name)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_path))
    return out_path, top.name


def array_schematic(gds, top, out):
    """CDL of an abutment array (the GDS `gds`, top cell `top`): the hand schematic
    (cells/<name>/<name>.cdl) of every cell it places, and a top subcircuit with one
    instance per placed cell in which only the rails join cells and every other pin
    gets a net of its own (<pin>_<k>): VSS (rails on the cells' top and bottom
    edges, which the rows share) is one net, VCC (the rail at mid height) one net
    per row (VCC_row<bottom y in nm>). Built from the array's instance list, not from
    its shapes, so the kit LVS against it fails when two cells' nets merge across
    an edge."""
    from pair_audit.library.block import cdl_subckt
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise InputError(f"{gds}: no cell {top}")
    fr = frame()
    vss, vcc = fr["power_nets"]["VSS"], fr["power_nets"]["VCC"]
    if sorted(fr["vss_rail"]["centres_y"]) != [0.0, fr["cell_height"]] \
            or not 0 < fr["vcc_rail"]["centre_y"] < fr["cell_height"]:
        raise InputError("array_schematic assumes VSS rails on both outer edges and VCC inside the cell")
    insts = sorted(ly.cell(top).each_inst(), key=lambda i: (i.dbbox().left, i.dbbox().bottom))
    masters, lines, ports = {}, [], {vss: True}
    for k, inst in enumerate(insts, 1):
        m = inst.cell.name
        if m not in masters:
            masters[m] = cdl_subckt(m)
        row = f"{vcc}_row{round(inst.dbbox().bottom * 1000)}".replace("-", "m")
        nets = [{vss: vss, vcc: row}.get(p, f"{p}_{k}") for p in masters[m][0]]
        ports.update(dict.fromkeys(nets, True))
        lines.append(f"X{k} {' '.join(nets)} {m}")
    text = [f"* {top}: abutment array schematic by pair_audit/library/array.py (one hand schematic per instance)", "",
            "* every net is a port: the layout's labelled pins are ports of the flat extraction too", ""]
    for m in sorted(masters):
        text += [masters[m][1].strip(), ""]
    text += [f".SUBCKT {top} {' '.join(ports)}", *lines, ".ENDS", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(text))
    return Path(out)


def kit_fill_gds(kit_cell, out_path):
    """A kit fill cell (e.g. sg13g2_fill_1) stacked double height the way it
    sits in a pair of rows: R0 in the lower row, mirrored about x in the upper
    row (VSS at 0 and 7.56, the kit's VDD rail at mid height). Written to
    out_path as top cell <kit_cell>_dh; returns the path."""
    from pair_audit.kit import pdk_root
    src = kdb.Layout()
    src.read(str(pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    if not src.has_cell(kit_cell):
        raise InputError(f"kit has no cell {kit_cell}")
    out = kdb.Layout()
    out.dbu = src.dbu
    f = out.create_cell(kit_cell)
    f.copy_tree(src.cell(kit_cell))
    top = out.create_cell(kit_cell + "_dh")
    top.insert(kdb.DCellInstArray(f.cell_index(), kdb.DTrans()))
    top.insert(kdb.DCellInstArray(f.cell_index(), kdb.DTrans(kdb.DTrans.M0, 0, CELL_H)))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_path))
    return out_path


def add_arguments(p):
    p.add_argument("gds", nargs="+", help="cell GDS files (one top cell each)")
    p.add_argument("-o", "--out", required=True, help="output GDS")
    p.add_argument("--copies", type=int, default=4)


def run(args):
    path, name = write_array(args.gds, args.out, args.copies)
    print(f"{path} ({name})")
    return 0


if __name__ == "__main__":
    from pair_audit.cli import main
    sys.exit(main(["array", *sys.argv[1:]]))

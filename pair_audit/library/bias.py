"""VB from the library's bias cell (cells/cml_bias_1) at a corner and supply.

A cell whose spec says `bias: {VB: {source: cml_bias_1}}` takes VB from the
bias cell, not from a fixed voltage: every bench (pair-audit sim, liberty, the
CML DC operating points) asks vb(corner) for the voltage that the bias cell AS
DRAWN makes at that corner (models, temperature, VCC) while it feeds the load
it is specified for: `serves` copies (cml_bias_1/spec.yaml) of the load cell
(cml_buf_1, inputs static), each drawing its tail current through VB's base
current. Both are the klayout-pex 2.5D extractions (pair_audit.library.sim.extract)
of the cells built now from their generators: the layout's resistors as drawn,
each series piece with its own heads (the kit LVS merges series pieces before
it compares, so LVS cannot tell a piece's heads from the lumped schematic's;
issue 24). Extractions are cached under build/bias/pex/, keyed by the GDS's
content (its shapes and texts per layer) and the cell's CDL; operating points under
build/bias/, keyed by the two netlists, the load count and the point. One
ngspice run per model corner sweeps temperatures and supplies.

sweep() is also the bias cell's own characterisation: VB and the load cells'
tail current (their supply current / serves) at every point of a grid, which
`pair-audit bias` prints and tests/test_bias.py holds to the spec's tolerance.
`--schematic S` characterises the schematic S instead of the drawn cell (same
extracted load); `--gds G` the layout G (a damaged copy) instead of the built cell.
"""
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from pathlib import Path
from types import SimpleNamespace

from pair_audit import BUILD_DIR, CELLS_DIR
from pair_audit.kit import InputError, pdk_root

BIAS_CELL = "cml_bias_1"
CACHE = BUILD_DIR / "bias"
_memo = {}
_lock = threading.RLock()      # benches ask vb() from several threads at once


def _spec(name=BIAS_CELL):
    import yaml
    p = CELLS_DIR / name / "spec.yaml"
    if not p.is_file():
        raise InputError(f"bias cell {name}: no {p}")
    return yaml.safe_load(p.read_text()) or {}


def load_of(name=BIAS_CELL):
    """(load cell, number of copies) the bias cell is specified for."""
    s = _spec(name)
    ld = s.get("load") or {}
    return ld.get("cell", "cml_buf_1"), int(ld.get("serves", s.get("serves", 16)))


def is_source(v):
    """A spec bias entry that names a bias cell: {source: cml_bias_1}."""
    return isinstance(v, dict) and "source" in v


# --------------------------------------------------------------------------- the cells as drawn

def gds_digest(path, cell=None):
    """sha1 of a layout's drawn content: per layer, the merged shapes and the texts
    of `cell` (default: the top cell) flattened. Two builds of one layout differ
    in the GDS's dates and in the names KLayout gives the PCell variants (which
    depend on what the process built before), not in this."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        raise InputError(f"{path}: no cell {cell}")
    h = hashlib.sha1(f"dbu {ly.dbu}".encode())
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        reg = kdb.Region(top.begin_shapes_rec(li))
        reg.merge()
        txt = kdb.Texts(top.begin_shapes_rec(li))
        if reg.is_empty() and txt.is_empty():
            continue
        h.update(f"layer {ly.get_info(li).layer}/{ly.get_info(li).datatype}".encode())
        for item in sorted(str(p) for p in reg.each()) + sorted(str(t) for t in txt.each()):
            h.update(item.encode())
    return h.hexdigest()


def _atomic_write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def built_gds(name):
    """The cell built now from cells/<name>/layout.py, kept as
    build/bias/gds/<name>-<content>.gds (once per process)."""
    with _lock:
        if ("gds", name) not in _memo:
            from pair_audit.library.cells import build_cell
            with tempfile.TemporaryDirectory(prefix=f"build-{name}-") as tmp:
                g = build_cell(name, tmp)
                out = CACHE / "gds" / f"{name}-{gds_digest(g, name)[:16]}.gds"
                if not out.is_file():
                    out.parent.mkdir(parents=True, exist_ok=True)
                    shutil.copyfile(g, out.with_suffix(f".{os.getpid()}.tmp"))
                    os.replace(out.with_suffix(f".{os.getpid()}.tmp"), out)
            _memo[("gds", name)] = out
        return _memo[("gds", name)]


def drawn_netlist(name, gds=None, ports=None):
    """(ngspice subcircuit text, gds_digest) of cell `name` as drawn: the klayout-pex
    2.5D extraction (pair_audit.library.sim.extract) of gds, default the cell built
    now (built_gds). Ports in the given order (default the CDL's). The extraction
    is cached under build/bias/pex/, keyed by the GDS's content and the CDL."""
    from pair_audit.library.sim import cdl_ports, extract, to_ngspice
    cdl = CELLS_DIR / name / f"{name}.cdl"
    if not cdl.is_file():
        raise InputError(f"cell {name}: no {cdl}")
    gds = Path(gds) if gds else built_gds(name)
    if not gds.is_file():
        raise InputError(f"no GDS {gds}")
    dig = gds_digest(gds, name)
    key = hashlib.sha1((dig + hashlib.sha1(cdl.read_bytes()).hexdigest()).encode()).hexdigest()[:16]
    net = CACHE / "pex" / f"{name}-{key}.spice"
    with _lock:
        if not net.is_file():
            net.parent.mkdir(parents=True, exist_ok=True)
            work = Path(tempfile.mkdtemp(prefix=f"{name}-{key}-", dir=net.parent))
            path, _ = extract(SimpleNamespace(name=name, cdl=cdl), gds, work)
            _atomic_write(net, path.read_text())
            shutil.rmtree(work, ignore_errors=True)
    text, _ = to_ngspice(net.read_text(), name, ports or cdl_ports(cdl.read_text(), name),
                         f"klayout-pex 2.5D of the layout with content sha1 {dig[:12]}")
    return text, dig


def bias_netlist(name=BIAS_CELL, cdl=None, gds=None):
    """(ngspice subcircuit of the bias cell, ports VB VCC VSS; what it is): the
    schematic cdl when given, else the cell as drawn (drawn_netlist)."""
    from pair_audit.library.sim import to_ngspice
    if cdl:
        text, _ = to_ngspice(Path(cdl).read_text(), name, ["VB", "VCC", "VSS"], Path(cdl).name)
        return text, f"schematic {cdl}"
    text, dig = drawn_netlist(name, gds, ["VB", "VCC", "VSS"])
    built = gds or f"the cell built from cells/{name}/layout.py"
    return text, f"klayout-pex 2.5D of {built} (layout content sha1 {dig[:12]})"


def load_lines(load, n, vb="vb", vcc="vcl", hi="hi", lo="lo", text=None):
    """(subcircuit text, instance lines) of n static copies of the load cell on VB net
    vb, supply vcc, inputs _P on node hi and _N on node lo (the caller drives hi and
    lo). text: the load's subcircuit (ports in its CDL's order); default its hand
    schematic."""
    from pair_audit.library.sim import Cell, to_ngspice
    lc = Cell(load)
    if text is None:
        text, _ = to_ngspice(lc.cdl.read_text(), load, lc.ports, lc.cdl.name)
    lines = []
    for k in range(n):
        conn = []
        for p in lc.ports:
            if p == lc.vcc:
                conn.append(vcc)
            elif p == lc.vss:
                conn.append("0")
            elif p in lc.bias:
                conn.append(vb)
            elif re.fullmatch(r".+_P", p, re.I) and p[:-2] in lc.inputs:
                conn.append(hi)
            elif re.fullmatch(r".+_N", p, re.I) and p[:-2] in lc.inputs:
                conn.append(lo)
            else:
                conn.append(f"o{k}_{p.lower()}")
        lines.append(f"Xl{k} {' '.join(conn)} {load}")
    return text, lines


def write_deck(d, hbt, res, points, btext, ltext, llines, name=BIAS_CELL, load="", n=0):
    """Deck in folder d: the bias cell (btext) + the load instances (llines of
    ltext); echo one line per point (temp, vcc): VB, total load supply current,
    bias cell supply current."""
    from pair_audit.library.sim import write_spiceinit
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    write_spiceinit(d, klu=False)     # KLU fails some points (as in CML.em)
    lines = [f"* pair-audit bias: {name} feeding {n} x {load}", f".lib cornerHBT.lib {hbt}",
             f".lib cornerRES.lib {res}", ".include cells.sp",
             "Vvcc vcc 0 3.3", "Vvcl vcl 0 3.3", "Vhi hi 0 3.3", "Vlo lo 0 3.0",
             f"Xbias vb vcc 0 {name}"] + llines
    # rshunt: 1 Tohm from every node to ground (pA) lets the operating point
    # converge where a jump in temperature and supply meets a re-tuned circuit
    # (as in CML.em; measured: the same figures at every point that converged without)
    ctl = [".control", "option numdgt=7", "option rshunt=1e12"]
    for t, v in points:
        ctl += [f"option temp={t}", f"alter vvcc dc={v}", f"alter vvcl dc={v}", f"alter vhi dc={v}",
                f"alter vlo dc={v - 0.3}", "op",
                f"echo BIAS {t} {v} $&v(vb) $&i(vvcl) $&i(vvcc)"]
    ctl += ["quit", ".endc", ".end", ""]
    (d / "cells.sp").write_text(btext + ltext)
    (d / "bias.cir").write_text("\n".join(lines + ctl))
    return d / "bias.cir"


def _run(deck, points):
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                          text=True, env=env, timeout=600)
    (deck.parent / "ngspice.log").write_text("\n".join(l for l in (proc.stdout + proc.stderr).splitlines()
                                                       if "vmax" not in l.lower()))
    log = proc.stdout        # the echo lines; ngspice's notes go to stderr
    num = r"([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)"
    got = {}
    for m in re.finditer(rf"BIAS {num} {num} {num} {num} {num}", log):
        got[(float(m.group(1)), float(m.group(2)))] = (float(m.group(3)), -float(m.group(4)), -float(m.group(5)))
    missing = [p for p in points if (float(p[0]), float(p[1])) not in got]
    if missing:
        raise InputError(f"bias cell operating point failed at {missing[0]} (see {deck.parent / 'ngspice.log'})")
    return got


def bench(name=BIAS_CELL, cdl=None, gds=None):
    """What every bias bench simulates: {"bias": subckt text, "bias_src": what it is,
    "load", "n", "load_text", "load_lines"}: the bias cell (drawn, or the schematic
    cdl, or the layout gds) feeding n extracted load cells. The default (the cells
    as built in this process) is made once per process."""
    with _lock:
        key = ("bench", name, str(cdl) if cdl else None, str(gds) if gds else None)
        if key in _memo:
            return _memo[key]
        load, n = load_of(name)
        btext, bsrc = bias_netlist(name, cdl, gds)
        ltext, _ = drawn_netlist(load)
        ltext, llines = load_lines(load, n, text=ltext)
        b = {"bias": btext, "bias_src": bsrc, "load": load, "n": n, "load_text": ltext, "load_lines": llines}
        if not cdl and not gds:
            _memo[key] = b
        return b


def sweep(models, temps, vccs, name=BIAS_CELL, work=None, cdl=None, gds=None, b=None):
    """Every (model corner, temp, vcc): {"hbt", "res", "temp", "vcc", "vb", "itail", "ibias"}.
    models: [(hbt, res), ...]. The bias cell as drawn unless cdl (a schematic) or gds
    (another layout) is given; b: a bench() already made. Runs the model corners in
    parallel."""
    from concurrent.futures import ThreadPoolExecutor
    b = b or bench(name, cdl, gds)
    work = Path(work or tempfile.mkdtemp(prefix="bias-"))
    pts = [(t, v) for t in temps for v in vccs]

    def one(m):
        deck = write_deck(work / f"{m[0]}_{m[1]}", m[0], m[1], pts, b["bias"], b["load_text"], b["load_lines"],
                          name, b["load"], b["n"])
        return m, _run(deck, pts)

    out = []
    with ThreadPoolExecutor(max_workers=max(1, len(models))) as ex:
        for (h, r), got in ex.map(one, models):
            for (t, v), (vb_, il, ib) in sorted(got.items()):
                out.append({"hbt": h, "res": r, "temp": t, "vcc": v, "vb": vb_, "itail": il / b["n"], "ibias": ib})
    return out


def vb(corner, name=BIAS_CELL, gds=None):
    """VB (V) made by the bias cell as drawn (its extraction; gds: another layout of
    it) at corner {hbt, res, temp, vcc}, under its rated load (extracted)."""
    with _lock:
        b = bench(name, gds=gds)
        h = hashlib.sha1()
        for t in (b["bias"], b["load_text"]):
            h.update(t.encode())
        h.update(json.dumps([corner["hbt"], corner["res"], float(corner["temp"]), float(corner["vcc"]),
                             b["n"]]).encode())
        key = h.hexdigest()[:16]
        if key in _memo:
            return _memo[key]
        f = CACHE / f"{key}.json"
        if f.is_file():
            try:
                _memo[key] = json.loads(f.read_text())["vb"]
                return _memo[key]
            except (ValueError, KeyError):
                pass
        r = sweep([(corner["hbt"], corner["res"])], [corner["temp"]], [corner["vcc"]], name, b=b)[0]
        _atomic_write(f, json.dumps({"corner": corner, "bias": b["bias_src"], "load": b["load"],
                                     "serves": b["n"], **r}))
        _memo[key] = r["vb"]
        return r["vb"]


# --------------------------------------------------------------------------- CLI

MODEL_CORNERS = {"typ": ("hbt_typ", "res_typ"), "slow": ("hbt_wcs", "res_wcs"), "fast": ("hbt_bcs", "res_bcs")}


def spread(name=BIAS_CELL, work=None, cdl=None, gds=None):
    """The tail-current spread over the grid the bias cell's spec names: the cell
    as drawn (or the schematic cdl, or the layout gds) feeding its extracted load."""
    s = _spec(name)
    g = s.get("grid") or {}
    models = [MODEL_CORNERS[m] for m in g.get("models", list(MODEL_CORNERS))]
    temps = g.get("temps", [-40, 25, 125])
    sup = (s.get("supply") or {}).get("VCC") or {}
    vccs = g.get("vcc", [sup.get("min", 3.0), sup.get("nominal", 3.3), sup.get("max", 3.6)])
    b = bench(name, cdl, gds)
    rows = sweep(models, temps, vccs, name, work, b=b)
    spec_i = float(s.get("tail_current", 0.5e-3))
    lo, hi = min(r["itail"] for r in rows), max(r["itail"] for r in rows)
    return {"rows": rows, "spec": spec_i, "min": lo, "max": hi,
            "dev_lo": lo / spec_i - 1, "dev_hi": hi / spec_i - 1,
            "tolerance": float(s.get("tail_tolerance", 0.10)),
            "bias": b["bias_src"], "load": f"{b['n']} x {b['load']} (klayout-pex 2.5D, inputs static)"}


def table(res):
    out = ["| hbt | res | temp C | VCC V | VB V | tail mA | dev % | bias cell mA |", "|---|---|---|---|---|---|---|---|"]
    for r in res["rows"]:
        out.append(f"| {r['hbt']} | {r['res']} | {r['temp']:g} | {r['vcc']:g} | {r['vb']:.3f} | "
                   f"{r['itail'] * 1e3:.4f} | {100 * (r['itail'] / res['spec'] - 1):+.1f} | {r['ibias'] * 1e3:.3f} |")
    return "\n".join(out)


def add_arguments(p):
    p.add_argument("--cell", default=BIAS_CELL, help="bias cell (default cml_bias_1)")
    g = p.add_mutually_exclusive_group()
    g.add_argument("--schematic", help="characterise this CDL of the bias cell instead of the cell as drawn")
    g.add_argument("--gds", help="characterise this layout of the bias cell (klayout-pex; its LVS must match "
                                 "cells/<cell>/<cell>.cdl) instead of the cell built from its generator")
    p.add_argument("--json", action="store_true")


def run(args):
    if not (CELLS_DIR / args.cell / "spec.yaml").is_file():
        raise InputError(f"unknown bias cell {args.cell!r}: no {CELLS_DIR / args.cell / 'spec.yaml'}")
    if args.schematic:
        from pair_audit.checks.lvs import cdl_subckts
        if not Path(args.schematic).is_file():
            raise InputError(f"schematic not found: {args.schematic}")
        if args.cell.upper() not in (x.upper() for x in cdl_subckts(Path(args.schematic))):
            raise InputError(f"{args.schematic} has no .SUBCKT {args.cell}")
    if args.gds and not Path(args.gds).is_file():
        raise InputError(f"GDS not found: {args.gds}")
    res = spread(args.cell, cdl=args.schematic, gds=args.gds)
    if args.json:
        print(json.dumps(res, indent=1))
    else:
        print(f"{args.cell}: {res['bias']}; load {res['load']}")
        print(table(res))
        print(f"tail current {res['min'] * 1e3:.4f} .. {res['max'] * 1e3:.4f} mA: "
              f"{100 * res['dev_lo']:+.1f} % .. {100 * res['dev_hi']:+.1f} % of {res['spec'] * 1e3:.3f} mA "
              f"(limit +-{100 * res['tolerance']:.0f} %)")
    ok = -res["tolerance"] <= res["dev_lo"] and res["dev_hi"] <= res["tolerance"]
    return 0 if ok else 1


if __name__ == "__main__":
    from pair_audit.cli import main
    sys.exit(main(["bias", *sys.argv[1:]]))

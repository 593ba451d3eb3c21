"""The CML block: place and route flow/block.v with OpenROAD on DHSite rows,
stream the merged GDS with KLayout, run the kit DRC (--no_density) and LVS on
it, and check the placed design (row parity, power vias against cell pins).

Steps (outputs in build/flow/<run>, never committed):
  1. cells  : every cell's GDS (pair_audit.library.cells.build_cell) and one library
              GDS holding them all (sub-cell names made unique);
  2. pnr    : flow/pnr.tcl under `openroad -exit` (floorplan on DHSite rows,
              explicit VSS Metal1 / VCC Metal3 rails, Metal4 straps, placement,
              fill, routing); reads the kit's tech LEF and lib/lef/pair_audit.lef;
  3. checks : row parity (every cell on a DHSite row, VSS Metal1 rails on both
              edges and the VCC Metal3 rail at mid-height) and power vias (no
              PDN shape on a cell's signal pin or obstruction), from the DEF;
  4. merge  : DEF + cell GDS -> <top>.gds (KLayout, the platform's layer map);
  5. drc    : kit run_drc.py --no_density on the merged GDS;
  6. lvs    : schematic from flow/block.v + the cells' hand CDL
              (block_schematic), kit run_lvs.py --combine_devices
              --run_mode=deep. Deep mode keeps the cells as sub-circuits: in
              the kit's default flat mode the cells' own pin labels (Z_P ...)
              and the block's port labels land on the same nets, the nets get
              joined names ("X_P|Z_P") and the strict top-port comparison fails.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from pair_audit import BUILD_DIR, CELLS_DIR, ROOT
from pair_audit.kit import InputError, pdk_root

FLOW_DIR = ROOT / "flow"
TOP = "pair_audit_block"
FILL_CELLS = ["cml_fill_4", "cml_fill_2", "cml_fill_1"]


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def platform_dir():
    d = flow_home() / "platforms" / "ihp-sg13g2"
    if not d.is_dir():
        raise InputError(f"ORFS platform not found: {d} (set FLOW_HOME)")
    return d


def tech_lef():
    return pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


KIT_PREFIX = "sg13g2_"
KIT_FILL_CELLS = ["sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1"]


def kit_file(kind):
    """The kit's standard-cell files: lef, gds, cdl, and lib_<corner> (typ 1.2 V, slow 1.08 V, fast 1.32 V)."""
    d = pdk_root() / "libs.ref/sg13g2_stdcell"
    return {"lef": d / "lef/sg13g2_stdcell.lef", "gds": d / "gds/sg13g2_stdcell.gds",
            "cdl": d / "cdl/sg13g2_stdcell.cdl", "lib_typ": d / "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
            "lib_slow": d / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
            "lib_fast": d / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib"}[kind]


def is_kit(master):
    return master.startswith(KIT_PREFIX)


# --- Verilog --------------------------------------------------------------

def parse_verilog(path):
    """Structural Verilog (one module, named connections) -> dict(top, ports
    [(name, dir)], instances [(master, name, {pin: net})])."""
    text = Path(path).read_text()
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise InputError(f"{path}: no module")
    top, body = m.group(1), m.group(3)
    order = [p.strip() for p in m.group(2).split(",") if p.strip()]
    dirs = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for n in re.split(r"[\s,]+", names.strip()):
            if n:
                dirs[n] = kind
    insts = []
    for master, name, conns in re.findall(r"\b(\w+)\s+(\w+)\s*\(\s*(\.[^;]*)\)\s*;", body):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", conns))
        insts.append((master, name, pins))
    names = set(order) | set(dirs)
    for _, _, pins in insts:
        names |= set(pins.values())
    seen = {}
    for n in sorted(names):
        if n.upper() in seen and seen[n.upper()] != n:
            raise InputError(f"{path}: nets {seen[n.upper()]} and {n} differ only in case "
                             "(SPICE/CDL names are case-insensitive: the schematic would short them)")
        seen[n.upper()] = n
    missing = [p for p in order if p not in dirs]
    if missing:
        raise InputError(f"{path}: ports without direction: {missing}")
    return {"top": top, "ports": [(p, dirs[p]) for p in order], "instances": insts}


def cdl_subckt(name):
    """(port list, text) of cells/<name>/<name>.cdl (a kit cell: its subcircuit in the kit's CDL)."""
    if is_kit(name):
        text = kit_file("cdl").read_text()
        m = re.search(rf"^\.SUBCKT\s+{name}\s+([^\n]*)$.*?^\.ENDS[^\n]*$", text, re.M | re.I | re.S)
        if not m:
            raise InputError(f"{name} is not in the kit's CDL {kit_file('cdl')}")
        return m.group(1).split(), m.group(0)
    path = CELLS_DIR / name / f"{name}.cdl"
    if not path.is_file():
        raise InputError(f"no hand schematic {path}")
    text = path.read_text()
    m = re.search(rf"^\.SUBCKT\s+{name}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise InputError(f"{path}: no .SUBCKT {name}")
    return m.group(1).split(), text


def block_schematic(verilog, out):
    """CDL of the block: the used cells' hand schematics plus a top subcircuit
    instantiating them as in the Verilog (fill cells have no devices and are
    not in the Verilog)."""
    v = parse_verilog(verilog)
    masters = sorted({m for m, _, _ in v["instances"]})
    lines = [f"* {v['top']}: schematic built by pair_audit/library/block.py from {Path(verilog).name}",
             "* and the cells' hand schematics (cells/<name>/<name>.cdl).", ""]
    ports = {}
    for m in masters:
        ports[m], text = cdl_subckt(m)
        lines.append(text.strip())
        lines.append("")
    lines.append(f".SUBCKT {v['top']} {' '.join(p for p, _ in v['ports'])}")
    for master, name, pins in v["instances"]:
        missing = [p for p in ports[master] if p not in pins]
        if missing:
            raise InputError(f"{verilog}: instance {name} leaves {master} pins unconnected: {missing}")
        lines.append(f"X{name} {' '.join(pins[p] for p in ports[master])} {master}")
    lines += [".ENDS", ""]
    Path(out).write_text("\n".join(lines))
    return out


# --- cells ---------------------------------------------------------------

def build_library(names, out_dir):
    """Build each cell's GDS and one library GDS holding them all."""
    import klayout.db as kdb
    from pair_audit.library.cells import build_cell
    out_dir = Path(out_dir)
    lib = kdb.Layout()
    lib.dbu = 0.001
    for n in names:
        g = build_cell(n, out_dir)
        ly = kdb.Layout()
        ly.read(str(g))
        c = lib.create_cell(n)
        c.copy_tree(ly.cell(n))
    path = out_dir / "pair_audit_cells.gds"
    lib.write(str(path))
    return path


# --- DEF parsing for the checks -----------------------------------------

ORIENTS = ("N", "S", "FN", "FS")


def parse_def(text):
    """The parts of a DEF that the checks need."""
    d = {"units": 1000, "rows": [], "components": [], "vias": {}, "special": []}
    m = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if m:
        d["units"] = int(m.group(1))
    for m in re.finditer(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)", text, re.M):
        d["rows"].append({"name": m.group(1), "site": m.group(2), "x": int(m.group(3)), "y": int(m.group(4)),
                          "orient": m.group(5), "nx": int(m.group(6)), "step": int(m.group(8))})
    comp = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if comp:
        for m in re.finditer(r"-\s+(\S+)\s+(\S+)(.*?);", comp.group(1), re.S):
            p = re.search(r"\+\s+(PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", m.group(3))
            d["components"].append({"name": m.group(1), "master": m.group(2),
                                    "x": int(p.group(2)) if p else None, "y": int(p.group(3)) if p else None,
                                    "orient": p.group(4) if p else None})
    vias = re.search(r"^VIAS \d+ ;(.*?)^END VIAS", text, re.M | re.S)
    if vias:
        for m in re.finditer(r"-\s+(\S+)(.*?);", vias.group(1), re.S):
            body = m.group(2)
            g = {}
            for key in ("CUTSIZE", "CUTSPACING", "ROWCOL", "ORIGIN", "OFFSET"):
                k = re.search(rf"\+\s+{key}\s+(-?\d+)\s+(-?\d+)", body)
                if k:
                    g[key] = (int(k.group(1)), int(k.group(2)))
            k = re.search(r"\+\s+ENCLOSURE\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", body)
            if k:
                g["ENCLOSURE"] = tuple(int(k.group(i)) for i in range(1, 5))
            k = re.search(r"\+\s+LAYERS\s+(\S+)\s+(\S+)\s+(\S+)", body)
            if k:
                g["LAYERS"] = (k.group(1), k.group(2), k.group(3))
            rects = re.findall(r"\+\s+RECT\s+(\S+)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", body)
            if rects:
                g["RECTS"] = [(r[0], tuple(int(x) for x in r[1:])) for r in rects]
            d["vias"][m.group(1)] = g
    sn = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.M | re.S)
    if sn:
        for m in re.finditer(r"-\s+(\S+)(.*?);", sn.group(1), re.S):
            net = m.group(1)
            use = re.search(r"\+\s+USE\s+(\w+)", m.group(2))
            d.setdefault("use", {})[net] = use.group(1) if use else None
            for seg in re.split(r"\b(?:ROUTED|NEW)\b", m.group(2))[1:]:
                s = re.match(r"\s*(\S+)\s+(\d+)(.*)", seg, re.S)
                if not s:
                    continue
                layer, width, rest = s.group(1), int(s.group(2)), s.group(3)
                pts = [(int(a), int(b)) for a, b in re.findall(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)", rest)]
                tail = re.sub(r"\(.*?\)", " ", rest)
                tail = re.sub(r"\+\s+SHAPE\s+\S+", " ", tail).split()
                d["special"].append({"net": net, "layer": layer, "width": width, "pts": pts,
                                     "via": tail[0] if tail else None})
    return d


def via_shapes(g, x, y):
    """[(layer, (x1, y1, x2, y2))] of a DEF via placed at (x, y)."""
    out = []
    if "RECTS" in g:
        return [(l, (x + r[0], y + r[1], x + r[2], y + r[3])) for l, r in g["RECTS"]]
    cw, ch = g["CUTSIZE"]
    sx, sy = g.get("CUTSPACING", (0, 0))
    rows, cols = g.get("ROWCOL", (1, 1))
    ox, oy = g.get("ORIGIN", (0, 0))
    bo = g.get("OFFSET", (0, 0))
    ebx, eby, etx, ety = g["ENCLOSURE"]
    bot, cut, top = g["LAYERS"]
    aw = cols * cw + (cols - 1) * sx
    ah = rows * ch + (rows - 1) * sy
    cx, cy = x + ox, y + oy
    x0, y0 = cx - aw // 2, cy - ah // 2
    for r in range(rows):
        for c in range(cols):
            xa = x0 + c * (cw + sx)
            ya = y0 + r * (ch + sy)
            out.append((cut, (xa, ya, xa + cw, ya + ch)))
    out.append((bot, (x0 - ebx + bo[0], y0 - eby + bo[1], x0 + aw + ebx + bo[0], y0 + ah + eby + bo[1])))
    out.append((top, (x0 - etx, y0 - ety, x0 + aw + etx, y0 + ah + ety)))
    return out


_TECH_VIAS = {}


def tech_vias(units):
    """{name: {"RECTS": [(layer, rect dbu)]}} of the tech LEF's fixed vias (Via2_XX ...),
    which a DEF names without defining them in its VIAS section (flow/mixed_power.tcl)."""
    if units not in _TECH_VIAS:
        out = {}
        text = tech_lef().read_text()
        for m in re.finditer(r"^\s*Via\s+(\S+)\s+DEFAULT(.*?)^\s*END\s+\1", text, re.M | re.S | re.I):
            rects, layer = [], None
            for k in re.finditer(r"LAYER\s+(\S+)\s*;|RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", m.group(2)):
                if k.group(1):
                    layer = k.group(1)
                else:
                    rects.append((layer, tuple(round(float(k.group(i)) * units) for i in range(2, 6))))
            out[m.group(1)] = {"RECTS": rects}
        _TECH_VIAS[units] = out
    return _TECH_VIAS[units]


def pdn_shapes(d):
    """[(net, layer, rect, kind)] of the power grid's special nets; kind 'stripe' or
    'via'. A signal net written as a special net (a pair routed by
    pair_audit/library/pairroute.py, USE SIGNAL) is no part of the grid."""
    out = []
    use = d.get("use", {})
    for s in d["special"]:
        if use.get(s["net"]) not in (None, "POWER", "GROUND"):
            continue
        if s["via"]:
            for x, y in s["pts"]:
                g = d["vias"].get(s["via"]) or tech_vias(d["units"]).get(s["via"])
                if g is None:
                    raise InputError(f"DEF via {s['via']} not defined in VIAS")
                out += [(s["net"], l, r, "via") for l, r in via_shapes(g, x, y)]
        elif len(s["pts"]) >= 2:
            hw = s["width"] // 2
            for (x1, y1), (x2, y2) in zip(s["pts"], s["pts"][1:]):
                if y1 == y2:
                    out.append((s["net"], s["layer"], (min(x1, x2), y1 - hw, max(x1, x2), y1 + hw), "stripe"))
                else:
                    out.append((s["net"], s["layer"], (x1 - hw, min(y1, y2), x1 + hw, max(y1, y2)), "stripe"))
    return out


def parse_lef_macros(text):
    """{macro: {size: (w, h) um, pins: {pin: [(layer, rect um)]}, obs: [(layer, rect)]}}."""
    from pair_audit.library.lef import normalise
    macros = {}
    cur = pin = layer = None
    in_obs = False
    for st in normalise(text):
        k = st[0]
        if k == "MACRO":
            cur = macros.setdefault(st[1], {"size": None, "pins": {}, "obs": []})
        elif cur is None:
            continue
        elif k == "SIZE":
            cur["size"] = (float(st[1]), float(st[3]))
        elif k == "PIN":
            pin = st[1]
            cur["pins"][pin] = []
        elif k == "OBS":
            in_obs = True
        elif k == "END":
            if len(st) == 1 and in_obs:
                in_obs = False
            elif len(st) >= 2 and st[1] == pin:
                pin = None
            elif len(st) >= 2 and cur is not None and st[1] in macros and macros[st[1]] is cur:
                cur = None
        elif k == "LAYER":
            layer = st[1]
        elif k == "RECT":
            r = tuple(float(v) for v in st[1:5])
            if in_obs:
                cur["obs"].append((layer, r))
            elif pin:
                cur["pins"][pin].append((layer, r))
    return macros


def place_rect(r, comp, size, units):
    """Cell rect (um) -> DEF dbu for a component at (x, y) with orientation."""
    w, h = size
    x1, y1, x2, y2 = r
    o = comp["orient"]
    if o in ("FN", "S"):
        x1, x2 = w - x2, w - x1
    if o in ("FS", "S"):
        y1, y2 = h - y2, h - y1
    u = units
    return (comp["x"] + round(x1 * u), comp["y"] + round(y1 * u),
            comp["x"] + round(x2 * u), comp["y"] + round(y2 * u))


def _nets_of_components(def_text):
    """{(inst, pin): net} from the NETS and SPECIALNETS sections; a global connection
    ( * PIN ) of a special net is stored as ("*", PIN)."""
    out = {}
    for sect in ("SPECIALNETS", "NETS"):
        m = re.search(rf"^{sect} \d+ ;(.*?)^END {sect}", def_text, re.M | re.S)
        if not m:
            continue
        for n in re.finditer(r"-\s+(\S+)(.*?);", m.group(1), re.S):
            head = re.split(r"\+", n.group(2), 1)[0]
            for inst, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head):
                if inst != "PIN":
                    out[(inst, pin)] = n.group(1)
    return out


def check_row_parity(def_text, lef_text):
    """Every component on a DHSite row, in the row's orientation family, with
    VSS Metal1 rails along both edges and the VCC Metal3 rail at mid-height.
    Returns a list of problems."""
    from pair_audit.library.draw import frame
    fr = frame()
    d = parse_def(def_text)
    macros = parse_lef_macros(lef_text)
    u = d["units"]
    H = round(fr["cell_height"] * u)
    problems = []
    rows = [r for r in d["rows"]]
    if not rows:
        return ["no rows in the DEF"]
    kit_cells = any(is_kit(c["master"]) for c in d["components"])
    ok_sites = ("DHSite", "CoreSite") if kit_cells else ("DHSite",)
    bad_sites = sorted({r["site"] for r in rows if r["site"] not in ok_sites})
    if bad_sites:
        problems.append(f"rows with sites other than {' / '.join(ok_sites)}: {bad_sites}")
    shapes = pdn_shapes(d)
    vss = [r for n, l, r, k in shapes if n == fr["power_nets"]["VSS"] and l == fr["vss_rail"]["layer"] and k == "stripe"]
    vcc = [r for n, l, r, k in shapes if n == fr["power_nets"]["VCC"] and l == fr["vcc_rail"]["layer"] and k == "stripe"]
    vss_w = round(fr["vss_rail"]["width"] * u)
    vcc_w = round(fr["vcc_rail"]["width"] * u)

    def covered(rails, y, w, x1, x2):
        # a grid rail at exactly this height, crossing the cell (pdngen ends
        # the rails at the outermost straps; the cells' own rails abut over
        # the whole row)
        return any(r[1] == y - w // 2 and r[3] == y + w // 2 and r[0] < x2 and r[2] > x1 for r in rails)

    family = {"N": ("N", "FN"), "FS": ("FS", "S"), "S": ("S", "FS"), "FN": ("FN", "N")}
    for c in d["components"]:
        m = macros.get(c["master"])
        if m is None or c["x"] is None:
            problems.append(f"{c['name']}: unplaced or not in the LEF ({c['master']})")
            continue
        w = round(m["size"][0] * u)
        site = "CoreSite" if is_kit(c["master"]) else "DHSite"
        row = [r for r in rows if r["y"] == c["y"] and r["x"] <= c["x"] and r["site"] == site
               and c["x"] + w <= r["x"] + r["nx"] * r["step"] and (c["x"] - r["x"]) % r["step"] == 0]
        if not row:
            problems.append(f"{c['name']} ({c['master']}) at ({c['x'] / u:.3f}, {c['y'] / u:.3f}) is not on a {site} row")
            continue
        if c["orient"] not in family.get(row[0]["orient"], ()):
            problems.append(f"{c['name']}: orientation {c['orient']} on a {row[0]['orient']} row")
        x1, x2 = c["x"], c["x"] + w
        if site == "CoreSite":
            # a kit cell: VSS along its bottom (R0 row) or top (MX row) edge on the grid's
            # VSS rail; its VDD rail (the other edge) is its own, joined by abutment
            y = c["y"] if row[0]["orient"] == "N" else c["y"] + H // 2
            if not covered(vss, y, vss_w, x1, x2):
                problems.append(f"{c['name']} ({c['master']}) at ({c['x'] / u:.3f}, {c['y'] / u:.3f}): "
                                f"no VSS grid rail at y = {y / u:.3f}")
            continue
        for y, what, rails, rw in ((c["y"], "VSS bottom", vss, vss_w), (c["y"] + H, "VSS top", vss, vss_w),
                                   (c["y"] + H // 2, "VCC mid", vcc, vcc_w)):
            if not covered(rails, y, rw, x1, x2):
                problems.append(f"{c['name']} ({c['master']}) at ({c['x'] / u:.3f}, {c['y'] / u:.3f}): "
                                f"no {what} grid rail at y = {y / u:.3f}")
    return problems


def check_power_vias(def_text, lef_text):
    """No shape of the power grid (stripes, via stacks) may overlap or touch a
    cell's signal pin or obstruction, except where it lies on that cell's own
    pin of the same net (the rails). Returns a list of problems."""
    import klayout.db as kdb
    d = parse_def(def_text)
    macros = parse_lef_macros(lef_text)
    u = d["units"]
    nets = _nets_of_components(def_text)
    shapes = pdn_shapes(d)
    pdn = {}
    for net, layer, r, kind in shapes:
        pdn.setdefault((net, layer), kdb.Region()).insert(kdb.Box(*r))
    own = {}      # (net, layer) -> pin shapes of cells on that net
    foreign = {}  # layer -> [(desc, Region)]
    for c in d["components"]:
        m = macros.get(c["master"])
        if m is None or c["x"] is None:
            continue
        for pname, rects in m["pins"].items():
            net = nets.get((c["name"], pname), nets.get(("*", pname), pname if pname in ("VCC", "VSS") else None))
            for layer, r in rects:
                box = kdb.Box(*place_rect(r, c, m["size"], u))
                own.setdefault((net, layer), kdb.Region()).insert(box)
                foreign.setdefault(layer, []).append((f"{c['name']}/{pname} (net {net})", net, box))
        for layer, r in m["obs"]:
            box = kdb.Box(*place_rect(r, c, m["size"], u))
            foreign.setdefault(layer, []).append((f"{c['name']} obstruction", None, box))
    problems = []
    for (net, layer), reg in sorted(pdn.items()):
        rest = reg.merged() - own.get((net, layer), kdb.Region())
        if rest.is_empty():
            continue
        for desc, onet, box in foreign.get(layer, []):
            if onet == net:
                continue
            hit = rest.interacting(kdb.Region(box))
            if not hit.is_empty():
                b = hit.bbox() & box.enlarged(1, 1)
                problems.append(f"{net} grid on {layer} touches {desc} near "
                                f"({b.center().x / u:.3f}, {b.center().y / u:.3f})")
    return problems


# --- merge -----------------------------------------------------------------

def merge_gds(def_path, lef_paths, lib_gds, out_gds, top=TOP):
    """DEF + cell GDS -> one GDS (as ORFS's def2stream.py does)."""
    import klayout.db as kdb
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(platform_dir() / "sg13g2.map")
    cfg.lef_files = [str(p) for p in lef_paths]
    cfg.read_lef_with_def = False
    main = kdb.Layout()
    main.read(str(def_path), opt)
    ti = main.cell(top).cell_index()
    for c in main.each_cell():
        if c.cell_index() != ti and not c.name.startswith("VIA_"):
            c.clear()
    for g in (lib_gds if isinstance(lib_gds, (list, tuple)) else [lib_gds]):
        main.read(str(g))
    out = kdb.Layout()
    out.dbu = main.dbu
    t = out.create_cell(top)
    t.copy_tree(main.cell(top))
    empty = [c.name for c in out.each_cell() if c.is_empty()]
    if empty:
        raise InputError(f"merge: cells without layout: {empty}")
    out.write(str(out_gds))
    return out_gds


# --- the flow --------------------------------------------------------------

def floorplan(verilog, lef_text, rows, util):
    """Core width (um, whole sites) for the cells of the Verilog at a target
    utilisation on the given number of DHSite rows."""
    from pair_audit.library.draw import frame
    fr = frame()
    macros = parse_lef_macros(lef_text)
    v = parse_verilog(verilog)
    total = 0.0
    for master, name, _ in v["instances"]:
        if master not in macros:
            raise InputError(f"{verilog}: {name} uses {master}, which is not in the LEF")
        total += macros[master]["size"][0]
    widest = max(macros[m]["size"][0] for m, _, _ in v["instances"])
    site = fr["site_width"]
    w = max(total / rows / util, widest * 1.2)
    return round(int(w / site + 1) * site, 3), round(rows * fr["cell_height"], 3), total


def pair_nets(verilog):
    """Nets of the Verilog that are one side of a differential pair (x_p with an x_n)."""
    v = parse_verilog(verilog)
    names = {p for p, _ in v["ports"]} | {n for _, _, pins in v["instances"] for n in pins.values()}
    out = []
    for n in sorted(names):
        m = re.fullmatch(r"(.+)_([pP])", n)
        if m:
            partner = next((x for x in names if x == m.group(1) + ("_n" if m.group(2) == "p" else "_N")), None)
            if partner:
                out += [n, partner]
    return out


def plan_spacing_rule(verilog, rule, plan_path="plan"):
    """A plan's spacing_rule {spacing: um, nets: [pattern], except: [pattern]}
    -> (spacing, [net]): the differential pairs' nets that match a pattern of
    nets (default: every one) and none of except (fnmatch patterns, e.g.
    c?_[pn]), routed with a non-default rule of that spacing (flow/pnr.tcl):
    less coupling per um on long nets, where a short net keeps the default."""
    from fnmatch import fnmatchcase
    try:
        spacing = float(rule["spacing"])
    except (TypeError, KeyError, ValueError):
        raise InputError(f"{plan_path}: spacing_rule: give spacing (um)")
    inc = rule.get("nets") or ["*"]
    exc = rule.get("except") or []
    nets = [n for n in pair_nets(verilog)
            if any(fnmatchcase(n, p) for p in inc) and not any(fnmatchcase(n, p) for p in exc)]
    if not nets:
        raise InputError(f"{plan_path}: spacing_rule matches no pair net")
    return spacing, nets


PLACE_PLAN = FLOW_DIR / "block_place.yaml"

# The blocks in flow/: each is <name>.v, <name>_place.yaml and <name>.sdc with
# its floorplan (DHSite rows, utilisation) and its report. The flow below is the
# same for every block.
BLOCKS = {
    "block": {"verilog": FLOW_DIR / "block.v", "plan": PLACE_PLAN, "sdc": FLOW_DIR / "block.sdc",
              "rows": 3, "util": 0.6, "report": ROOT / "lib/reports/block.md"},
    "prbs": {"verilog": FLOW_DIR / "prbs.v", "plan": FLOW_DIR / "prbs_place.yaml", "sdc": FLOW_DIR / "prbs.sdc",
             "rows": 11, "util": 0.6, "report": ROOT / "lib/reports/prbs.md", "parasitics": True},
    "mixed": {"verilog": FLOW_DIR / "mixed.v", "plan": FLOW_DIR / "mixed_place.yaml", "sdc": FLOW_DIR / "mixed.sdc",
              "rows": 1, "util": 0.6, "report": ROOT / "lib/reports/mixed_block.md"},
}


def rcx_rules():
    """OpenRCX's extraction rules of the ORFS IHP platform (routed parasitics)."""
    return platform_dir() / "IHP_rcx_patterns.rules"


def rcx_env(parasitics):
    """flow/pnr.tcl's environment for the routed parasitics: RCX_RULES (OpenRCX's
    rules) when the block extracts, else empty (no extraction). Which corner reads
    the SPEF: flow/sta.tcl; the stated pairing: flow/constraints.yaml."""
    return {"RCX_RULES": str(rcx_rules()) if parasitics else ""}


def default_plan(verilog):
    """<stem>_place.yaml beside the Verilog (flow/block_place.yaml, flow/mixed_place.yaml), else none."""
    p = Path(verilog).with_name(Path(verilog).stem + "_place.yaml")
    return p if p.is_file() else None


def _read_plan(path):
    import yaml
    try:
        return yaml.safe_load(Path(path).read_text()) or {}
    except (OSError, yaml.YAMLError) as e:
        raise InputError(f"placement plan {path}: {e}")


def strap_centres(core_w, mx, off, pitch, width, spacing):
    """x centres (um) of the Metal4 VSS/VCC straps as pdngen draws them
    (flow/pnr.tcl: a VSS/VCC pair every pitch from the core's left edge + off)."""
    out = []
    x = mx + off          # the DEF's strap centre line (measured: 6.8, 10.4, 30.8 ...)
    while x < mx + core_w:
        out += [x, x + width + spacing]
        x += pitch
    return [round(c, 3) for c in out if c < mx + core_w]
ORIENT_TCL = {"N": "R0", "FN": "MY", "FS": "MX", "S": "R180"}


def _pin_centre(macro, pin):
    rects = macro["pins"].get(pin)
    if not rects:
        return None
    x1 = min(r[0] for _, r in rects)
    y1 = min(r[1] for _, r in rects)
    x2 = max(r[2] for _, r in rects)
    y2 = max(r[3] for _, r in rects)
    return ((x1 + x2) / 2, (y1 + y2) / 2)


def _pair_base(net):
    m = re.fullmatch(r"(.+)_([PN])", net, re.I)
    return (m.group(1), m.group(2).upper()) if m else (None, None)


def plan_placement(verilog, lef_text, plan_path, core, margin, rows, straps=(), strap_clear=1.6):
    """The pair-aware placement of flow/block_place.yaml -> dict(cells {inst:
    (x, y, orient)} um / DEF orientation, pins {port: (x, edge)}, tcl).

    Rows are filled from the plan; a stacked cell's pins on the pair net it
    shares with its partner get the partner's mirror axis (flipped where that
    puts its P pin on the partner's P side). Port pairs X_P/X_N go straight
    below/above the cell pins they connect to, as mirror images about those
    pins' axis, on the M2 track grid (0.42 um)."""
    import yaml
    from pair_audit.library.draw import frame
    fr = frame()
    site, H = fr["site_width"], fr["cell_height"]
    try:
        plan = yaml.safe_load(Path(plan_path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise InputError(f"placement plan {plan_path}: {e}")
    v = parse_verilog(verilog)
    macros = parse_lef_macros(lef_text)
    insts = {name: (master, pins) for master, name, pins in v["instances"]}
    cw, ch = core
    mx, my = margin
    prow = plan.get("rows") or []
    crow = plan.get("cmos_rows") or []       # CoreSite rows of kit cells above the DHSite rows
    stack = plan.get("stack") or {}
    if len(prow) > rows:
        raise InputError(f"{plan_path}: {len(prow)} rows planned, the floorplan has {rows}")
    # a row entry is an instance name, optionally `name@x` (x in um from the
    # core's left edge: the cell's target position instead of the even spread)
    # and `:F` (mirrored left-right: FN in an N row, S in an FS row)
    at, fl = {}, set()
    parsed = []
    for r, names in enumerate(prow):
        row = []
        for e in names:
            m = re.fullmatch(r"\s*([\w]+)\s*(?:@\s*(-?[\d.]+))?\s*(:F)?\s*", str(e))
            if not m:
                raise InputError(f"{plan_path}: row {r}: bad entry {e!r} (name, name@x or name@x:F)")
            row.append(m.group(1))
            if m.group(2) is not None:
                at[m.group(1)] = float(m.group(2))
            if m.group(3):
                fl.add(m.group(1))
        parsed.append(row)
    prow = parsed
    row_of = {}
    for r, names in enumerate(list(prow) + list(crow)):
        for n in names:
            if n not in insts:
                raise InputError(f"{plan_path}: {n} is not an instance of {verilog}")
            if n in row_of:
                raise InputError(f"{plan_path}: {n} planned twice")
            row_of[n] = r
    missing = sorted(set(insts) - set(row_of))
    if missing:
        raise InputError(f"{plan_path}: instances without a row: {missing}")
    snap = lambda x: mx + round((x - mx) / site) * site
    cells = {}

    def flipped(o):
        return o in ("FN", "S")

    def abs_pin(inst, pin):
        x, y, o = cells[inst]
        m = macros[insts[inst][0]]
        c = _pin_centre(m, pin)
        w = m["size"][0]
        return (x + (w - c[0] if flipped(o) else c[0]), y + (H - c[1] if o in ("FS", "S") else c[1]))

    def place_stacked(n):
        partner = stack[n]
        r = row_of[n]
        y = my + r * H
        m = macros[insts[n][0]]
        shared = None
        for pin, net in insts[n][1].items():
            base, side = _pair_base(net)
            if side != "P":
                continue
            nnet = next((x for x in insts[n][1].values() if _pair_base(x) == (base, "N")), None)
            pp = next((q for q, x in insts[partner][1].items() if x == net), None)
            pn = next((q for q, x in insts[partner][1].items() if x == nnet), None)
            mn = next((q for q, x in insts[n][1].items() if x == nnet), None)
            if nnet and pp and pn and mn:
                shared = (pp, pn, pin, mn)
                break
        if shared is None:
            raise InputError(f"{plan_path}: {n} and {partner} share no pair net")
        pp, pn, mp, mn = shared
        ax_p = (abs_pin(partner, pp)[0] + abs_pin(partner, pn)[0]) / 2
        side_p = abs_pin(partner, pp)[0] > abs_pin(partner, pn)[0]
        cp, cn = _pin_centre(m, mp)[0], _pin_centre(m, mn)[0]
        flip = (cp > cn) != side_p
        base_o = "N" if r % 2 == 0 else "FS"
        o = {"N": "FN", "FS": "S"}[base_o] if flip else base_o
        w = m["size"][0]
        ax_local = w - (cp + cn) / 2 if flip else (cp + cn) / 2
        cells[n] = (round(snap(ax_p - ax_local), 3), round(y, 3), o)

    # pins that a pair reaches straight from above or below: the ports' pairs
    # and the nets a stacked cell shares with its partner. Their verticals keep
    # clear of the Metal4 straps (whose via stacks sit on every rail), so that
    # neither net of a pair has to detour round a strap.
    # track_pins (plan): {master: [pin]}: Metal2 pins that must hold a whole
    # Metal2 track (0.2 um wire on the 0.42 um grid) inside them. Measured on
    # flow/prbs.v: where cml_dff_1's D_P (0.30 um wide) holds none, TritonRoute
    # reaches it with a planar jog that leaves a 0.015-0.05 um step (router "NS
    # Metal", kit M2.a), in two of seven DFFs.
    track_pins = plan.get("track_pins") or {}
    for mname, plist in track_pins.items():
        for q in plist:
            if mname not in macros or not macros[mname]["pins"].get(q):
                raise InputError(f"{plan_path}: track_pins: {mname} has no pin {q}")

    def on_track(n):
        master = insts[n][0]
        x, y, o = cells[n]
        w = macros[master]["size"][0]
        for q in track_pins.get(master, []):
            for layer, r in macros[master]["pins"][q]:
                if layer != "Metal2":
                    continue
                lo_, hi_ = (x + w - r[2], x + w - r[0]) if flipped(o) else (x + r[0], x + r[2])
                if not any(lo_ + 0.1 - 1e-6 <= k * 0.42 <= hi_ - 0.1 + 1e-6
                           for k in range(int(lo_ / 0.42) - 1, int(hi_ / 0.42) + 2)):
                    return False
        return True

    port_nets = {p for p, _ in v["ports"] if _pair_base(p)[0]}
    def vertical_pins(n):
        nets = set(port_nets)
        for a, b in stack.items():
            if n in (a, b):
                nets |= set(insts[a][1].values()) & set(insts[b][1].values())
        return [q for q, net in insts[n][1].items() if net in nets and _pair_base(net)[0]]

    def clear(n):
        for q in vertical_pins(n):
            x = abs_pin(n, q)[0]
            if any(abs(x - s) < strap_clear for s in straps):
                return False
        return True

    for r, names in enumerate(prow):
        y = my + r * H
        free = [n for n in names if n not in stack]
        widths = [macros[insts[n][0]]["size"][0] for n in free]
        gap = (cw - sum(widths)) / (len(free) + 1)
        x = mx
        lo = mx
        for i, n in enumerate(free):
            x += gap
            if n in at:
                x = mx + at[n]
            hi = mx + cw - sum(widths[i:])
            o = "N" if r % 2 == 0 else "FS"
            if n in fl:
                o = {"N": "FN", "FS": "S"}[o]
            best = None
            # a cell at a planned x moves at most 4 sites for the straps
            reach = 4 if n in at else 52
            for k in sorted(range(-reach, reach + 1), key=abs):   # up to a full strap period (24 um) either way
                xs = snap(x) + k * site
                if xs < lo - 1e-6 or xs > hi + 1e-6:
                    continue
                cells[n] = (round(xs, 3), round(y, 3), o)
                deps = [a for a, b in stack.items() if b == n]
                for a in deps:
                    place_stacked(a)
                if clear(n) and all(clear(a) for a in deps) and on_track(n):
                    best = xs
                    break
            if best is None:
                cells[n] = (round(max(lo, min(hi, snap(x))), 3), round(y, 3), o)
                for a in [a for a, b in stack.items() if b == n]:
                    place_stacked(a)
            lo = cells[n][0] + widths[i]
            x = cells[n][0] + widths[i]
    for n in stack:
        if n not in insts or stack[n] not in cells:
            raise InputError(f"{plan_path}: stack {n}: {stack[n]} is not a placed row cell")
        place_stacked(n)
    HC = H / 2                                  # the kit's CoreSite row: 3.78 um
    for j, names in enumerate(crow):
        y = my + rows * H + j * HC
        widths = [macros[insts[n][0]]["size"][0] for n in names]
        gap = (cw - sum(widths)) / (len(names) + 1)
        x = mx
        for n, w in zip(names, widths):
            x += gap
            cells[n] = (round(snap(x), 3), round(y, 3), "N" if j % 2 == 0 else "FS")
            x = cells[n][0] + w
    # overlaps and core bounds
    allrows = list(prow) + list(crow)
    for r in range(len(allrows)):
        spans = sorted((cells[n][0], cells[n][0] + macros[insts[n][0]]["size"][0], n) for n in allrows[r])
        for a, b in zip(spans, spans[1:]):
            if b[0] < a[1] - 1e-6:
                raise InputError(f"{plan_path}: {a[2]} and {b[2]} overlap in row {r}")
        if spans and (spans[0][0] < mx - 1e-6 or spans[-1][1] > mx + cw + 1e-6):
            raise InputError(f"{plan_path}: row {r} does not fit in the core")
    # I/O pins
    die_h = ch + 2 * my
    pins = {}
    # a mixed block's VDD pin: on its Metal4 line (flow/mixed_power.tcl), not here
    ports = [p for p, _ in v["ports"] if p not in ("VCC", "VSS") and not (crow and p == "VDD")]
    for p in ports:
        base, side = _pair_base(p)
        if side != "P":
            continue
        q = next((x for x in ports if _pair_base(x) == (base, "N")), None)
        if q is None:
            continue
        hit = {}
        for name, (master, conns) in insts.items():
            for pin, net in conns.items():
                if net in (p, q) and net not in hit:
                    hit[net] = (name, pin)
        if len(hit) < 2:
            continue
        xp = abs_pin(*hit[p])[0]
        xn = abs_pin(*hit[q])[0]
        # both pins on the 0.42 um Metal2 track grid, mirror images about an axis
        # on the 0.21 um half-grid: the (axis, half distance) nearest the cell pins
        best = None
        k0 = round((xp + xn) / 2 / 0.21)
        for k in range(k0 - 2, k0 + 3):
            axis = k * 0.21
            for j in range(0, round(abs(xp - xn) / 0.21) + 4):
                half = j * 0.21
                if (k + j) % 2:
                    continue       # axis +- half off the 0.42 grid
                sp = 1 if xp > xn else -1
                err = max(abs(axis + sp * half - xp), abs(axis - sp * half - xn))
                if best is None or err < best[0]:
                    best = (err, axis, half)
        _, axis, half = best
        edge = "bottom" if row_of[hit[p][0]] < len(prow) / 2 else "top"
        sp = 1 if xp > xn else -1
        pins[p] = (round(axis + sp * half, 3), edge)
        pins[q] = (round(axis - sp * half, 3), edge)
    other = [p for p in ports if p not in pins]
    where = plan.get("other_pins", "bottom-left")
    x = mx + 1.26
    for p in other:
        pins[p] = (round(round(x / 0.42) * 0.42, 3), "top" if where.startswith("top") else "bottom")
        x += 2.1
    tcl = ["# generated by pair_audit/library/block.py from " + Path(plan_path).name]
    for n, (x, y, o) in sorted(cells.items()):
        tcl.append(f"place_inst -name {n} -location {{{x} {y}}} -orientation {ORIENT_TCL[o]} -status PLACED")
    for p, (x, edge) in sorted(pins.items()):
        yc = 0.36 if edge == "bottom" else die_h - 0.36
        tcl.append(f"place_pin -pin_name {p} -layer Metal2 -location {{{x} {round(yc, 3)}}} -pin_size {{0.2 0.72}} -placed_status")
    return {"cells": cells, "pins": pins, "tcl": "\n".join(tcl) + "\n"}


def run_flow(verilog=FLOW_DIR / "block.v", out_dir=None, lef=None, rows=3, util=0.6,
             drc=True, lvs=True, sta=True, log=print, pair_rule=None, symmetry=False, plan=PLACE_PLAN,
             sdc=None, parasitics=False):
    """Run the whole flow. Returns a result dict (also written as result.json).

    pair_rule: None, or a spacing in um for a non-default rule on every
    differential pair's nets (flow/pnr.tcl, PAIR_NDR_SPACING). symmetry: run
    pair_audit.checks.symmetry on the merged GDS (kpex on the flat block, 1.5 min);
    res["symmetry"] then has every routed pair's imbalance. sdc: the block's
    constraints (default: the Verilog's name with .sdc). parasitics: OpenRCX
    extracts the routed design into routed.spef (IHP rcx rules) and STA reads it."""
    from pair_audit.library.cells import cell_names
    from pair_audit.kitrun import run_drc, run_lvs, lyrdb_error_count
    from pair_audit.library.lef import LEF_FILE
    t_all = time.time()
    verilog = Path(verilog).resolve()
    if not verilog.is_file():
        raise InputError(f"no Verilog {verilog}")
    sdc = Path(sdc).resolve() if sdc else verilog.with_suffix(".sdc")
    lef = Path(lef or LEF_FILE).resolve()
    out = Path(out_dir or BUILD_DIR / "flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    res = {"verilog": str(verilog), "out": str(out), "times": {}}
    v = parse_verilog(verilog)
    used = sorted({m for m, _, _ in v["instances"]})
    # a mixed block (kit cells in the Verilog): the kit's LEF, GDS, CDL and Liberty
    # join ours, and the plan's cmos_rows become CoreSite rows above the DHSite rows
    kit = any(is_kit(m) for m in used)
    pl_yaml = _read_plan(plan) if plan else {}
    cmos_rows = len(pl_yaml.get("cmos_rows") or [])
    if cmos_rows % 2:
        raise InputError(f"{plan}: cmos_rows: an even number of CoreSite rows (VSS at both edges of the band)")
    if kit and not cmos_rows:
        raise InputError(f"{verilog}: kit cells need a placement plan with cmos_rows")
    if pl_yaml.get("rows"):
        rows = len(pl_yaml["rows"])
    fills = FILL_CELLS + (KIT_FILL_CELLS if kit else [])
    sdc = Path(sdc) if sdc else verilog.with_suffix(".sdc")

    t = time.time()
    names = sorted((set(used) | set(FILL_CELLS)) - {m for m in used if is_kit(m)})
    avail = set(cell_names())
    missing = [n for n in names if n not in avail]
    if missing:
        raise InputError(f"cells without layout: {missing}")
    # The LEF that placement and routing read is generated from these very
    # GDS files (a cell changed since lib/lef/pair_audit.lef was written would
    # otherwise be placed by a stale abstract); res["lef_diff"] says whether
    # the committed file still matches.
    from pair_audit.library.cells import cell_names as _all
    from pair_audit.library.lef import diff, generate
    all_names = _all()
    lib_gds = build_library(all_names, out / "cells")
    lef_text = generate(all_names, out / "cells")
    res["lef_diff"] = diff(lef.read_text(), lef_text) if lef.is_file() else ["no committed LEF"]
    lef = out / "pair_audit.lef"
    lef.write_text(lef_text)
    if kit:
        lef_text = lef_text + "\n" + kit_file("lef").read_text()
    res["times"]["cells"] = round(time.time() - t, 1)

    if kit:
        from pair_audit.library.draw import frame
        site = frame()["site_width"]
        if not pl_yaml.get("core_width"):
            raise InputError(f"{plan}: a mixed block's plan states core_width (um)")
        cw = round(round(float(pl_yaml["core_width"]) / site) * site, 3)
        ch = round(rows * frame()["cell_height"] + cmos_rows * frame()["cell_height"] / 2, 3)
    else:
        cw, ch, cell_w = floorplan(verilog, lef_text, rows, util)
        if pl_yaml.get("core_width"):
            # a plan may fix the core width (um, whole sites): its rows' x positions are planned
            from pair_audit.library.draw import frame
            site = frame()["site_width"]
            cw = round(round(float(pl_yaml["core_width"]) / site) * site, 3)
    place_tcl = ""
    res["plan"] = str(plan) if plan else None
    # the Metal4 straps' pitch (plan strap_pitch, um; default 24): a wider pitch leaves the
    # pair router longer stretches between straps for its Metal4 lines
    strap_pitch = float(pl_yaml.get("strap_pitch", 24.0))
    res["strap_pitch"] = strap_pitch
    res["net_spacing"] = float(pl_yaml["net_spacing"]) if pl_yaml.get("net_spacing") else None
    if plan:
        straps = strap_centres(cw, mx=4.8, off=2.0, pitch=strap_pitch, width=1.2, spacing=2.4)
        # pair_routes' strap_clear: the port and stacked pairs' pins as far from the straps
        # as the pair router keeps its lines
        pr_opt = pl_yaml.get("pair_routes") if isinstance(pl_yaml.get("pair_routes"), dict) else {}
        pl = plan_placement(verilog, lef_text, plan, (cw, ch), (4.8, 7.56), rows, straps=straps,
                            strap_clear=max(1.6, float(pr_opt.get("strap_clear", 1.6))))
        if pl_yaml.get("pair_routes"):
            res["pair_routes_strap_clear"] = max(1.6, float(pr_opt.get("strap_clear", 1.6)))
        place_tcl = out / "place_plan.tcl"
        place_tcl.write_text(pl["tcl"])
        res["placement"] = {"cells": pl["cells"], "pins": pl["pins"]}
    # the spacing rule: --pair-rule on every pair's nets, else the plan's spacing_rule on its nets
    ndr_nets = pair_nets(verilog)
    res["spacing_rule"] = None
    if not pair_rule and pl_yaml.get("spacing_rule"):
        pair_rule, ndr_nets = plan_spacing_rule(verilog, pl_yaml["spacing_rule"], plan)
        res["spacing_rule"] = {"spacing": pair_rule, "nets": ndr_nets}
    # pair_routes (plan): the pairs are drawn by pair_audit/library/pairroute.py after
    # placement (flow/pnr.tcl runs it on placed.def); the router then routes the rest
    pair_cmd = ""
    if pl_yaml.get("pair_routes"):
        opt = pl_yaml["pair_routes"] if isinstance(pl_yaml["pair_routes"], dict) else {}
        pair_cmd = " ".join([sys.executable, "-m", "pair_audit.library.pairroute", "--def", str(out / "placed.def"),
                             "--lef", str(lef), "--verilog", str(verilog), "--out", str(out / "pair_routes.tcl"),
                             "--json", str(out / "pair_routes.json")]
                            + [f"--{k.replace('_', '-')}" + ("" if v is True else f" {v}")
                               for k, v in sorted(opt.items()) if v is not False])
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE", PAIR_ROUTE_CMD=pair_cmd,
               NET_SPACING=str(pl_yaml.get("net_spacing", "")), TECH_LEF=str(tech_lef()), CELL_LEF=str(lef), VERILOG=str(verilog), TOP=v["top"],
               OUT_DIR=str(out), PLATFORM_DIR=str(platform_dir()), CORE_W=str(cw), CORE_H=str(ch),
               MARGIN_X="4.8", MARGIN_Y="7.56", STRAP_W="1.2", STRAP_SP="2.4", STRAP_PITCH=str(strap_pitch),
               STRAP_OFF="2.0", DENSITY=str(min(0.9, util + 0.15)), FILL_CELLS=" ".join(fills),
               KIT_LEF=str(kit_file("lef")) if kit else "", CMOS_ROWS=str(cmos_rows),
               PLATFORM_FLOW_DIR=str(FLOW_DIR), VDD_TAP_INST=str(pl_yaml.get("vdd_tap", "")),
               PAIR_NDR_SPACING=str(pair_rule) if pair_rule else "", PAIR_NETS=" ".join(ndr_nets),
               PLACE_TCL=str(place_tcl), **rcx_env(parasitics))
    res["pair_rule"] = pair_rule if res["spacing_rule"] is None else None
    t = time.time()
    with open(out / "openroad.log", "w") as fh:
        p = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "2", str(FLOW_DIR / "pnr.tcl")],
                           cwd=out, env=env, stdout=fh, stderr=subprocess.STDOUT, timeout=1200)
    res["times"]["pnr"] = round(time.time() - t, 1)
    logtxt = (out / "openroad.log").read_text()
    if p.returncode != 0 or "PAIR_AUDIT_DONE" not in logtxt:
        raise RuntimeError(f"openroad failed (exit {p.returncode}); see {out / 'openroad.log'}")
    stages = [(n, int(t)) for n, t in re.findall(r"^PAIR_AUDIT_STAGE (\S+) (\d+)", logtxt, re.M)]
    res["times"]["pnr_stages"] = {b[0]: round((b[1] - a[1]) / 1000, 1) for a, b in zip(stages, stages[1:])}
    res["openroad_errors"] = re.findall(r"^\[ERROR.*$", logtxt, re.M)
    res["route_drc"] = _route_drc_count(out / "route_drc.rpt")
    res["wire_length_um"] = _wire_length(logtxt)
    spef = out / "routed.spef"
    res["spef"] = str(spef) if parasitics and spef.is_file() else None
    # what OpenRCX itself says it extracted with (the rules file, the model index)
    rules = re.search(r"RCX-0435\] Reading extraction model file (\S+)", logtxt)
    model = re.search(r"RCX-0431\] Defined process_corner \S+ with ext_model_index (\d+)", logtxt)
    res["rcx"] = {"rules": rules.group(1), "model_index": int(model.group(1))} if rules and model else None
    if parasitics and not res["spef"]:
        raise RuntimeError(f"OpenRCX wrote no {spef}; see {out / 'openroad.log'}")
    if pair_cmd:
        res["pair_routes"] = json.loads((out / "pair_routes.json").read_text())
        # the pair router's wire (the router's own, if it routed anything, is added)
        drawn = sum(sum(r["length_nm"]) if isinstance(r.get("length_nm"), list) else r.get("length_nm", 0)
                    for r in res["pair_routes"]) / 1000
        res["wire_length_um"] = round((res["wire_length_um"] or 0) + drawn, 2)
    res["core_um"] = [cw, ch]
    if res["spef"]:
        res["wire_fF_per_um"] = wire_cap_per_um(out / "routed.def", spef)
    d = parse_def((out / "routed.def").read_text())
    die = re.search(r"DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)", (out / "routed.def").read_text())
    u = d["units"]
    res["die_um"] = [int(die.group(3)) / u, int(die.group(4)) / u]
    macros = parse_lef_macros(lef_text)
    counts = {}
    for c in d["components"]:
        counts[c["master"]] = counts.get(c["master"], 0) + 1
    res["cells"] = counts
    res["logic_cells"] = sum(n for m, n in counts.items() if m not in fills)
    res["fill_cells"] = sum(n for m, n in counts.items() if m in fills)
    res["cell_area_um2"] = round(sum(macros[m]["size"][0] * macros[m]["size"][1] * n
                                     for m, n in counts.items() if m not in fills), 2)
    res["row_sites"] = sorted({r["site"] for r in d["rows"]})
    res["cmos_rows"] = cmos_rows
    res["rows"] = len(d["rows"])

    t = time.time()
    placed = (out / "placed.def").read_text()
    routed = (out / "routed.def").read_text()
    res["row_parity"] = check_row_parity(placed, lef_text) + check_row_parity(routed, lef_text)
    res["power_vias"] = check_power_vias(routed, lef_text)
    res["times"]["checks"] = round(time.time() - t, 1)

    t = time.time()
    if kit:
        lef_paths = [tech_lef(), kit_file("lef"), lef]
        gds_in = [lib_gds, kit_file("gds")]
    else:
        lef_paths, gds_in = [tech_lef(), lef], lib_gds
    gds = merge_gds(out / "routed.def", lef_paths, gds_in, out / f"{v['top']}.gds", v["top"])
    res["gds"] = str(gds)
    res["times"]["merge"] = round(time.time() - t, 1)

    if drc:
        t = time.time()
        rd = out / "drc"
        shutil.rmtree(rd, ignore_errors=True)
        proc, db = run_drc(gds, v["top"], rd, flags=["--no_density"])
        res["drc_errors"] = lyrdb_error_count(db) if db else None
        res["drc_by_rule"] = _drc_by_rule(db) if db else {}
        res["times"]["drc"] = round(time.time() - t, 1)
    if lvs:
        t = time.time()
        cdl = block_schematic(verilog, out / f"{v['top']}.cdl")
        rd = out / "lvs"
        shutil.rmtree(rd, ignore_errors=True)
        proc, db = run_lvs(gds, v["top"], cdl, rd, flags=["--combine_devices", "--run_mode=deep"])
        text = proc.stdout + proc.stderr + "".join(f.read_text(errors="replace") for f in rd.glob("*.log"))
        res["lvs_match"] = ("Congratulations! Netlists match." in text and "Netlists don't match" not in text)
        res["lvs_log_tail"] = text.strip().splitlines()[-5:]
        res["times"]["lvs"] = round(time.time() - t, 1)
    if symmetry:
        t = time.time()
        res["symmetry"] = block_symmetry(gds, v["top"], block_schematic(verilog, out / f"{v['top']}.cdl"), out / "symmetry")
        res["times"]["symmetry"] = round(time.time() - t, 1)
    typ, slow = liberty_files()
    if sta and typ.is_file() and slow.is_file():
        t = time.time()
        r = run_sta(verilog, sdc=sdc, out_dir=out / "sta", spef=res.get("spef"))
        res["sta"] = {k: r[k] for k in ("done", "warnings", "errors", "wns", "slack", "setup", "hold", "max_cap",
                                          "max_slew", "max_cap_violations", "max_slew_violations", "drv_worst")}
        res["sta"]["sdc"] = str(sdc)
        res["sta"]["worst_slack"] = {c: (min(v) if v else None) for c, v in r["slack"].items()}
        m = re.search(r"^set period\s+([\d.]+)", sdc.read_text(), re.M)
        res["sta"]["period_ps"] = float(m.group(1)) if m else None
        log = Path(r["log"]).read_text()
        first = re.search(r"Startpoint: (\S+).*?Endpoint: (\S+)", log, re.S)
        res["sta"]["worst_path"] = f"{first.group(1)} -> {first.group(2)}" if first else None
        res["sta"]["setup_path"] = {c: setup_path(log, c, res["sta"]["setup"].get(c)) for c in res["sta"]["setup"]}
        res["times"]["sta"] = round(time.time() - t, 1)
    res["times"]["total"] = round(time.time() - t_all, 1)
    (out / "result.json").write_text(json.dumps(res, indent=1))
    return res


def block_symmetry(gds, top, cdl, out_dir):
    """pair_audit.checks.symmetry on the merged block: a section in out_dir/report.md and,
    per routed pair (a block net, not a cell's internal one), how far it is off."""
    from pair_audit import report as rpt
    from pair_audit.checks.symmetry import check
    sec, data = check(gds, top, cdl, out_dir)
    rpt.add_section(out_dir, top, gds, sec, top=top)
    if sec.error:
        return {"error": sec.error, "report": str(Path(out_dir) / "report.md")}
    routed = [r for r in data["pairs"] if "." not in r["p"] + r["n"]]
    return {"report": str(Path(out_dir) / "report.md"), "pairs": len(data["pairs"]), "findings": len(data["findings"]),
            "routed": [{"pair": f"{r['p']}/{r['n']}", "total_fF": r["total_fF"], "total_diff": r["total_diff"],
                        "ground_diff": r["ground_diff"], "findings": r["findings"],
                        "worst_coupling": max((c["diff_fF"] for c in r["coupling"]), default=0.0)} for r in routed],
            "routed_within_limits": sum(1 for r in routed if not r["findings"])}


def liberty_files():
    d = ROOT / "lib" / "liberty"
    return d / "pair_audit_typ.lib", d / "pair_audit_slow.lib"


def corner_libs(verilog, libs=None):
    """{corner: [Liberty file]} that OpenSTA reads per corner (flow/sta.tcl both at
    once, flow/drv.tcl one per run): ours (libs: (typ, slow) in place of the
    committed files) and, for a block with kit cells, the kit's of the same corner
    after ours (our units first). The stated pairing: flow/constraints.yaml."""
    typ, slow = libs or liberty_files()
    out = {"typ": [str(Path(typ).resolve())], "slow": [str(Path(slow).resolve())]}
    if any(is_kit(m) for m, _, _ in parse_verilog(verilog)["instances"]):
        out["typ"].append(str(kit_file("lib_typ")))
        out["slow"].append(str(kit_file("lib_slow")))
    return out


def corner_env(libs):
    """flow/sta.tcl's environment for corner_libs: LIB_<CORNER> = the files."""
    return {f"LIB_{c.upper()}": " ".join(files) for c, files in libs.items()}


def run_sta(verilog=FLOW_DIR / "block.v", sdc=FLOW_DIR / "block.sdc", libs=None, out_dir=None, spef=None):
    """OpenSTA on the block's Verilog with both Liberty corners (and the routed
    parasitics of spef, if given). Returns dict(warnings, errors, wns {corner:
    ps}, slack {corner: [ps]}, setup/hold {corner: worst slack ps}, log)."""
    for f in tuple(libs or liberty_files()) + (verilog, sdc) + ((spef,) if spef else ()):
        if not Path(f).is_file():
            raise InputError(f"STA input missing: {f}")
    out = Path(out_dir or BUILD_DIR / "flow" / "sta").resolve()
    out.mkdir(parents=True, exist_ok=True)
    v = parse_verilog(verilog)
    corners = corner_libs(verilog, libs)
    if any(is_kit(m) for m, _, _ in v["instances"]):
        # the kit's Liberty has no pg_pins: OpenSTA warns on a kit instance's .VDD/.VSS
        # connection (Warning 201, port not found); the STA reads a copy without them
        verilog = sta_netlist(verilog, out / "sta_netlist.v")
    env = dict(os.environ, **corner_env(corners),
               VERILOG=str(Path(verilog).resolve()), SDC=str(Path(sdc).resolve()), TOP=v["top"],
               SPEF=str(Path(spef).resolve()) if spef else "")
    p = subprocess.run(["sta", "-no_init", "-exit", str(FLOW_DIR / "sta.tcl")], cwd=out, env=env,
                       capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    (out / "sta.log").write_text(log)
    res = {"log": str(out / "sta.log"), "returncode": p.returncode,
           "done": "PAIR_AUDIT_STA_DONE" in log,
           "warnings": re.findall(r"^Warning.*$", log, re.M),
           "errors": re.findall(r"^Error.*$", log, re.M), "wns": {}, "slack": {}, "setup": {}, "hold": {}}
    for corner, kind, val in re.findall(r"^PAIR_AUDIT_WORST (\S+) (max|min) (\S+)", log, re.M):
        try:
            res["setup" if kind == "max" else "hold"][corner] = float(val)
        except ValueError:
            res["setup" if kind == "max" else "hold"][corner] = None
    # design rule checks (flow/drv.tcl), one run per corner
    res["max_cap"], res["max_slew"] = [], []
    for corner, lib in corners.items():
        d = run_drv(verilog, sdc, lib, out / f"drv_{corner}", spef=spef, top=v["top"])
        if not d["done"]:
            res["errors"].append(f"Error: design rule check ({corner}) did not finish, see {d['log']}")
        res["max_cap"] += [(corner,) + v for v in d["max_cap"] if v[3] < 0]
        res["max_slew"] += [(corner,) + v for v in d["max_slew"] if v[3] < 0]
        res.setdefault("drv_worst", {})[corner] = {k: (min(d[k], key=lambda v: v[3]) if d[k] else None)
                                                   for k in ("max_cap", "max_slew")}
    res["max_cap_violations"] = len(res["max_cap"])
    res["max_slew_violations"] = len(res["max_slew"])
    for corner, body in re.findall(r"^PAIR_AUDIT_CORNER (\S+)\n(.*?)(?=^PAIR_AUDIT_CORNER|^PAIR_AUDIT_STA_DONE)", log, re.M | re.S):
        m = re.search(r"^wns\s+(?:max\s+)?(-?[\d.]+)", body, re.M)
        res["wns"][corner] = float(m.group(1)) if m else None
        res["slack"][corner] = [float(x) for x in re.findall(r"^\s*(-?[\d.]+)\s+slack", body, re.M)]
    return res


def setup_path(log, corner, slack):
    """The reported max path of `corner` in a flow/sta.tcl log whose slack is the
    corner's worst setup slack: dict(start, end, cells [(instance, master, delay ps)]:
    each cell output's delay along it), or None."""
    if slack is None:
        return None
    body = re.search(rf"^PAIR_AUDIT_CORNER {corner}\n(.*?)(?=^PAIR_AUDIT_CORNER|^PAIR_AUDIT_STA_DONE|\Z)", log, re.M | re.S)
    for path in re.split(r"(?=^Startpoint: )", body.group(1) if body else "", flags=re.M):
        s = re.search(r"^\s*(-?[\d.]+)\s+slack", path, re.M)
        if "Path Type: max" not in path or not s or abs(float(s.group(1)) - slack) > 5e-4:
            continue
        arrival = path.split("data arrival time", 1)[0]
        start = re.search(r"^Startpoint: (\S+)", path, re.M).group(1)
        pins = re.findall(r"^\s*(-?[\d.]+)\s+-?[\d.]+\s+[v^]\s+(\S+?)/(\S+)\s+\((\w+)\)", arrival, re.M)
        end = f"{pins[-1][1]}/{pins[-1][2]}" if pins else None
        # the launching flip-flop's clock pin (first) and the endpoint (last) are no cell's delay
        pins = pins[1 if pins and pins[0][1] == start else 0:-1]
        return {"start": start, "end": end, "cells": [(i, m, float(d)) for d, i, _, m in pins]}
    return None


def run_drv(verilog, sdc, lib, out_dir, spef=None, top=None):
    """flow/drv.tcl with one Liberty corner (lib: a file, or a list of files of
    that corner, ours and the kit's for a mixed block): every output pin's capacitance
    against max_capacitance and every slew against max_transition. Returns
    dict(done, log, max_cap, max_slew: [(pin, limit, value, slack)], every pin)."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    libs = [lib] if isinstance(lib, (str, Path)) else list(lib)
    env = dict(os.environ, LIB=" ".join(str(Path(f).resolve()) for f in libs), VERILOG=str(Path(verilog).resolve()),
               SDC=str(Path(sdc).resolve()), TOP=top or parse_verilog(verilog)["top"],
               SPEF=str(Path(spef).resolve()) if spef else "")
    p = subprocess.run(["sta", "-no_init", "-exit", str(FLOW_DIR / "drv.tcl")], cwd=out, env=env,
                       capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    (out / "drv.log").write_text(log)
    res = {"done": "PAIR_AUDIT_DRV_DONE" in log, "log": str(out / "drv.log"), "max_cap": [], "max_slew": []}
    body = log.split("PAIR_AUDIT_DRV", 1)[-1]
    for sect, key in (("max capacitance", "max_cap"), ("max slew", "max_slew")):
        m = re.search(rf"^{sect}\s*$(.*?)(?=^max \w+\s*$|^PAIR_AUDIT_DRV_DONE)", body, re.M | re.S)
        if m:
            res[key] = [(a, float(b), float(c), float(d)) for a, b, c, d in
                        re.findall(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+\((?:MET|VIOLATED)\)", m.group(1), re.M)]
    return res


def sta_max_clock(verilog, sdc, out_dir, spef=None, libs=None, lo=10.0, hi=1000.0, tol=0.25):
    """The highest clock that closes at each Liberty corner: the shortest period
    of the SDC's `set period` line (bisection, tol ps) at which OpenSTA reports
    no negative setup or hold slack and no error. Returns {corner: {period_ps,
    ghz, setup, hold}} (setup/hold: worst slack at that period) and the runs'
    count; a corner that does not close even at hi gets period_ps None."""
    text = Path(sdc).read_text()
    if not re.search(r"^set period\s+[\d.]+", text, re.M):
        raise InputError(f"{sdc}: no `set period <ps>` line to sweep")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    runs = [0]
    cache = {}

    def trial(period):
        if period not in cache:
            runs[0] += 1
            s = out / f"p{period:.3f}.sdc"
            s.write_text(re.sub(r"^set period\s+[\d.]+", f"set period {period:.3f}", text, count=1, flags=re.M))
            r = run_sta(verilog, sdc=s, libs=libs, out_dir=out / f"p{period:.3f}", spef=spef)
            if not r["done"] or r["errors"]:
                raise InputError(f"STA failed at {period} ps: {(r['errors'] or ['no result'])[0]} (see {r['log']})")
            cache[period] = r
        return cache[period]

    def closes(r, c):
        return (r["setup"].get(c) is not None and r["setup"][c] >= 0
                and r["hold"].get(c) is not None and r["hold"][c] >= 0)

    res = {}
    for c in ("typ", "slow"):
        if not closes(trial(hi), c):
            res[c] = {"period_ps": None, "ghz": None, "setup": trial(hi)["setup"].get(c), "hold": trial(hi)["hold"].get(c)}
            continue
        a, b = lo, hi          # a fails (or is the floor), b closes
        if closes(trial(a), c):
            b = a
        while b - a > tol:
            m = round((a + b) / 2, 3)
            if closes(trial(m), c):
                b = m
            else:
                a = m
        r = trial(b)
        res[c] = {"period_ps": b, "ghz": round(1000.0 / b, 2), "setup": r["setup"][c], "hold": r["hold"][c]}
    return res, runs[0]


def sta_netlist(verilog, out):
    """A copy of the Verilog without the supply connections of the kit's cells (.VDD, .VSS)."""
    text = Path(verilog).read_text()

    def strip(m):
        if not is_kit(m.group(1)):
            return m.group(0)
        return re.sub(r",?\s*\.(?:VDD|VSS)\s*\(\s*\w+\s*\)", "", m.group(0))
    Path(out).write_text(re.sub(r"^\s*(\w+)\s+\w+\s*\(.*?\)\s*;", strip, text, flags=re.M | re.S))
    return Path(out)


def wire_cap_per_um(def_path, spef_path, min_um=20.0, skip=("VB",)):
    """Routed wire capacitance per um of the signal nets: each net's total
    capacitance in the SPEF (OpenRCX: wire to ground and coupling, no pin
    capacitance) over its routed length in the DEF (every wire segment, vias
    not counted). Nets shorter than min_um and those in skip are left out.
    Returns dict(nets, min, median, max) in fF per um, or None."""
    nets_txt = Path(def_path).read_text().split("\nNETS", 1)[-1].split("\nEND NETS", 1)[0]
    length = {}
    for m in re.finditer(r"^\s*-\s+(\S+)(.*?);\s*$", nets_txt, re.M | re.S):
        um = 0
        for s in re.finditer(r"(?:ROUTED|NEW)\s+\w+\s+(?:TAPER\s+)?\(\s*(\d+)\s+(\d+)[^)]*\)\s*\(\s*(\*|\d+)\s+(\*|\d+)",
                             m.group(2)):
            x1, y1 = int(s.group(1)), int(s.group(2))
            x2 = x1 if s.group(3) == "*" else int(s.group(3))
            y2 = y1 if s.group(4) == "*" else int(s.group(4))
            um += abs(x2 - x1) + abs(y2 - y1)
        length[m.group(1)] = um
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", Path(def_path).read_text())
    u = int(units.group(1)) if units else 1000
    sp = Path(spef_path).read_text()
    scale = {"PF": 1000.0, "FF": 1.0}.get((re.search(r"^\*C_UNIT\s+\S+\s+(\w+)", sp, re.M) or [None, "PF"])[1].upper(), 1000.0)
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)$", sp.split("*NAME_MAP", 1)[-1].split("*PORTS", 1)[0], re.M))
    per = []
    for i, c in re.findall(r"^\*D_NET \*(\d+) ([\d.eE+-]+)", sp, re.M):
        n = names.get(i, "").replace("\\", "")
        if n in skip or length.get(n, 0) / u < min_um:
            continue
        per.append(float(c) * scale / (length[n] / u))
    if not per:
        return None
    per.sort()
    return {"nets": len(per), "min": round(per[0], 3), "median": round(per[len(per) // 2], 3), "max": round(per[-1], 3)}


def _route_drc_count(path):
    if not Path(path).is_file():
        return 0
    return len(re.findall(r"violation type", Path(path).read_text(), re.I))


def _wire_length(logtxt):
    m = re.search(r"Detailed route wire length by layer:.*?-+\n(.*?)-+", logtxt, re.S)
    if not m:
        return None
    return round(sum(float(x) for x in re.findall(r"([\d.]+)um", m.group(1))), 2)


def _drc_by_rule(db_path):
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(db_path))
    out = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        out[cat] = out.get(cat, 0) + 1
    return out


def write_report(res, path):
    """lib/reports/block.md from a run's result."""
    L = ["# pair_audit_block: place and route report", "",
         "Generated by `pair-audit block --report` (pair_audit/library/block.py); numbers are from the run, not edited.", "",
         f"- Verilog: `{Path(res['verilog']).relative_to(ROOT) if Path(res['verilog']).is_relative_to(ROOT) else res['verilog']}`",
         f"- Die: {res['die_um'][0]:.2f} x {res['die_um'][1]:.2f} um = {res['die_um'][0] * res['die_um'][1]:.1f} um2; "
         f"core {res['core_um'][0]:.2f} x {res['core_um'][1]:.2f} um = {res['core_um'][0] * res['core_um'][1]:.1f} um2 "
         f"({res['rows']} DHSite rows)",
         f"- Logic cells: {res['logic_cells']} ({res['cell_area_um2']} um2, "
         f"{100 * res['cell_area_um2'] / (res['core_um'][0] * res['core_um'][1]):.0f} % of the core); fill cells: {res['fill_cells']}",
         "- Cells used: " + ", ".join(f"{m} x {n}" for m, n in sorted(res["cells"].items())),
         f"- Routed wire length ({'pair router and detailed route' if res.get('pair_routes') else 'detailed route'}): "
         f"{res['wire_length_um']} um; router DRC violations: {res['route_drc']}",
         f"- Row parity (every cell on a DHSite row between VSS rails, VCC at mid-height): "
         f"{'clean' if not res['row_parity'] else str(len(res['row_parity'])) + ' problems'}",
         f"- Power vias against cell pins/obstructions: "
         f"{'clean' if not res['power_vias'] else str(len(res['power_vias'])) + ' problems'}"]
    if "drc_errors" in res:
        L.append(f"- Kit DRC (run_drc.py --no_density) on the merged GDS: {res['drc_errors']} errors"
                 + (" (" + ", ".join(f"{k} {v}" for k, v in sorted(res['drc_by_rule'].items())) + ")" if res['drc_by_rule'] else ""))
    if "lvs_match" in res:
        L.append(f"- Kit LVS (run_lvs.py --combine_devices --run_mode=deep) against the schematic built from the Verilog "
                 f"and the cells' hand CDL: {'match' if res['lvs_match'] else 'MISMATCH'}")
    if "sta" in res:
        st = res["sta"]
        L.append(f"- OpenSTA, both Liberty corners, flow/{Path(st.get('sdc', 'block.sdc')).name}: {len(st['warnings'])} warnings, "
                 f"{len(st['errors'])} errors; worst reported slack "
                 + ", ".join(f"{c} {v} ps" for c, v in st["worst_slack"].items())
                 + f" at a {st.get('period_ps')} ps clock (typ worst path {st.get('worst_path')}; "
                 + ("routed parasitics from OpenRCX)" if res.get("spef") else "no wire parasitics)"))
    if res.get("symmetry") and not res["symmetry"].get("error"):
        sy = res["symmetry"]
        L.append(f"- Pair symmetry (pair-audit symmetry, kpex 2.5D CC on the flat block): {sy['routed_within_limits']} of "
                 f"{len(sy['routed'])} routed pairs within the limits of pair_audit/checks/cml_limits.yaml"
                 + (f" (non-default rule {res['pair_rule']} um spacing on the pairs' nets)" if res.get("pair_rule") else
                    " (pairs drawn as matched twins by pair_audit/library/pairroute.py)" if res.get("pair_routes") else
                    f" (the plan's spacing rule, {res['spacing_rule']['spacing']} um on {len(res['spacing_rule']['nets'])} "
                    "pair nets)" if res.get("spacing_rule") else
                    " (the router does not route pairs symmetrically)") + "; per pair below")
    elif res.get("symmetry"):
        L.append(f"- Pair symmetry: error: {res['symmetry']['error']}")
    L.append(f"- LEF used for placement = committed lib/lef/pair_audit.lef: "
             f"{'yes' if not res.get('lef_diff') else 'NO (' + str(len(res['lef_diff'])) + ' differences)'}")
    L += ["", "## Flow", "",
          "- Floorplan: DHSite rows only (0.48 x 7.56 um), R0/MX alternating; I/O pins on Metal2 at the bottom and top edges.",
          ("- Placement: pair-aware plan (" + Path(res["plan"]).name + "): cells in planned rows; each emitter follower "
           "stacked over its buffer on the buffer's mirror axis (flipped so that P faces P); every port pair X_P/X_N "
           "straight below/above its cell pins as mirror images; port pins kept "
           + f"{res.get('pair_routes_strap_clear', 1.6):g} um clear of the Metal4 straps; "
           f"VB and every other signal net without a pair rule with a {res.get('net_spacing') or 0.24:g} um spacing "
           "rule (kit M2.e: at least 0.24 um)." if res.get("plan") else
           "- Placement: global_placement + detailed_placement; place_pins."),
          ] + pair_routes_lines(res) + [
          "- Power grid (pdngen, explicit stripes, no follow-pins): VSS Metal1 0.44 um at every row boundary, "
          "VCC Metal3 0.88 um at every row's mid-height, both to the die edge; Metal4 straps (1.2 um, VSS/VCC pairs, "
          f"{res.get('strap_pitch', 24.0):g} um pitch) tied to every VSS rail by Via1-Via3 stacks and to every VCC rail by Via3.",
          "- VB: an ordinary signal net from the VB pin to every cell's VB pin, routed by TritonRoute (it carries only "
          "the tail transistors' base currents, microamps per cell, so no wide rule)"
          + (f"; spacing rule {res['net_spacing']:g} um (plan net_spacing: VB kept off the pairs and the cells' "
             "inner nets)." if res.get("net_spacing") else "."),
          "- Fill: cml_fill_4/2/1 (filler_placement), then global_connect again.",
          "- Merged GDS: KLayout reads the routed DEF with the platform's layer map and replaces the LEF abstracts by "
          "the cells' GDS. LVS runs in deep mode (cells stay sub-circuits).",
          "",
          ] + (symmetry_table(res["symmetry"]) if res.get("symmetry", {}).get("routed") else []) + [
          "Times (s, wall, openroad with 2 threads): "
          + ", ".join(f"{k} {v}" for k, v in res["times"].items() if not isinstance(v, dict))
          + "; openroad stages: "
          + ", ".join(f"{k} {v}" for k, v in res["times"].get("pnr_stages", {}).items()), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(L))
    return Path(path)


def write_mixed_report(res, path):
    """lib/reports/mixed_block.md from a run of flow/mixed.v (the mixed CMOS/CML block)."""
    st = res["sta"]
    cmos = res.get("cmos_rows", 0)
    dh = res["rows"] - cmos
    period = st.get("period_ps")
    paths = st.get("setup_path") or {}
    p0 = paths.get("typ") or {}
    via = " -> ".join([p0.get("start", "?")] + [f"{i} ({m})" for i, m, _ in p0.get("cells", [])
                                                 if i != p0.get("start")] + [p0.get("end") or "?"])
    per_cell = "; ".join(f"{c}: " + ", ".join(f"{i} {d:.1f}" for i, m, d in (paths.get(c) or {}).get("cells", []))
                         for c in ("typ", "slow"))
    L = ["# pair_audit_mixed: the kit's CMOS cells and our CML cells in one block (issue 17)", "",
         "Generated by `pair-audit block --block mixed --report` (pair_audit/library/block.py; placement plan "
         "flow/mixed_place.yaml, constraints flow/mixed.sdc as flow/constraints.yaml states them, power "
         "flow/mixed_power.tcl); numbers are from the run, not edited.", "",
         "- Circuit (flow/mixed.v, by hand): a 4-bit LFSR of the kit's cells (4 x sg13g2_dfrbp_1, sg13g2_xnor2_1) "
         "-> its last bit -> `cmos2cml_1` -> `cml_buf_1` -> `cml2cmos_1` -> a kit flip-flop (sg13g2_dfrbp_1) -> DOUT. "
         "VB from `cml_bias_1` on the block: one net to the three CML cells, no VB port. Ports "
         + ", ".join(p for p, _ in parse_verilog(res["verilog"])["ports"]) + ".",
         f"- Floorplan: die {res['die_um'][0]:.2f} x {res['die_um'][1]:.2f} um, core {res['core_um'][0]:.2f} x "
         f"{res['core_um'][1]:.2f} um: {dh} DHSite row{'s' if dh != 1 else ''} (7.56 um, the CML cells) and above them {cmos} CoreSite "
         "rows (3.78 um, R0 / MX: the kit cells), one floorplan. "
         f"{res['logic_cells']} logic cells ({res['cell_area_um2']} um2), {res['fill_cells']} fill cells (kit fill "
         "in the CoreSite rows, cml_fill in the DHSite row).",
         "- Power: VSS Metal1 rails every 7.56 um (the DHSite row's edges = the CoreSite band's bottom and top) with "
         "the Metal4 strap pairs of the CML block; VCC Metal3 only at the DHSite row's mid-height (pdngen's rail "
         "over the CMOS band removed); VDD = the kit cells' own Metal1 rail (abutment + fill), tapped once by a "
         "Via1-Via3 stack onto a 0.6 um Metal4 line that runs down to cml2cmos_1's VDD pin (Metal2, its own track "
         "in the cell: Via2 + Via3) and up to the VDD port at the top edge. No Metal1 rail at a DHSite row's "
         "mid-height.",
         f"- Router: {res['wire_length_um']} um of wire, {res['route_drc']} violations. Row parity (every CML cell "
         "on a DHSite row between VSS rails with VCC at mid-height, every kit cell on a CoreSite row on a VSS "
         f"rail): {'clean' if not res['row_parity'] else str(len(res['row_parity'])) + ' problems'}. Power grid "
         f"against cell pins and obstructions: {'clean' if not res['power_vias'] else str(len(res['power_vias'])) + ' problems'}."]
    if "drc_errors" in res:
        L.append(f"- Kit DRC (run_drc.py --no_density) on the merged GDS (our cells + the kit's sg13g2_stdcell.gds): "
                 f"{res['drc_errors']} errors"
                 + (" (" + ", ".join(f"{k} {v}" for k, v in sorted(res['drc_by_rule'].items())) + ")"
                    if res['drc_by_rule'] else "") + ".")
    if "lvs_match" in res:
        L.append("- Kit LVS (run_lvs.py --combine_devices --run_mode=deep) against the schematic built from "
                 f"flow/mixed.v, our hand CDL and the kit's CDL: {'match' if res['lvs_match'] else 'MISMATCH'}.")
    L.append("- OpenSTA, both libraries at once (lib/liberty/pair_audit_{typ,slow}.lib with the kit's sg13g2_stdcell "
             "typ 1.20 V / slow 1.08 V Liberty; the kit's cells' .VDD/.VSS left out of the STA netlist, as the kit's "
             f"Liberty has no pg_pins): {len(st['warnings'])} warnings, {len(st['errors'])} errors, clock {period} ps "
             f"({1e6 / period:.0f} MHz), no wire parasitics. Worst setup slack (path {via}): "
             + ", ".join(f"{c} {v:+.1f} ps" for c, v in st["setup"].items()) + "; worst hold slack "
             + ", ".join(f"{c} {v:+.1f} ps" for c, v in st["hold"].items())
             + f". Cell delays along that path (ps): {per_cell}. Design rule check (flow/drv.tcl, both corners): "
             f"max_capacitance violations {st['max_cap_violations']}, max_transition violations "
             f"{st['max_slew_violations']}.")
    L += ["", "Not measured here: pair symmetry and the shuttle page of this block, an extracted transient of the "
          "whole block.", "",
          "Times (s, wall, openroad with 2 threads): "
          + ", ".join(f"{k} {v}" for k, v in res["times"].items() if not isinstance(v, dict)), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(L))
    return Path(path)


def pair_routes_lines(res):
    """The block report's line on the pair router's routes (none without pair_routes)."""
    if not res.get("pair_routes"):
        return []
    clear = res.get("pair_routes_strap_clear", 1.6)
    done = [r for r in res["pair_routes"] if "length_nm" in r and "pair" in r]
    left = [r["pair"] for r in res["pair_routes"] if "error" in r and "pair" in r]
    return ["- Pair routes (pair_audit/library/pairroute.py, after placement, before the router): every pair as a "
            "matched twin: via stacks on its pins (a Metal2 pin extended along its centre line where the cell leaves no "
            "room), Metal4 lines from the stacks to one Metal5 trunk per net, P and N on the two tracks of a lane "
            "centred on a row's VCC axis (over the Metal3 VCC rail) or a margin's centre line, Metal4 risers between two "
            "axes where no one trunk reaches every pin clear of the cells' other pins, the shorter net's trunk "
            f"lengthened to the longer net's length; Metal4 lines at least {clear - 0.21:.2f} um (centre to centre) "
            "from the straps; "
            f"written as special nets, which TritonRoute routes around. {len(done)} of {len(res['pair_routes'])} "
            "pairs so drawn: " + "; ".join(f"{r['pair']} {r['length_nm'][0] / 1000:.1f} / {r['length_nm'][1] / 1000:.1f} um "
                                           f"({r['lane']})" for r in done) + "."
            + (f" Left to the router (no room found; plan pair_routes keep_going): {', '.join(left)}." if left else "")]


def symmetry_table(sy):
    """Rows of the block report: each routed pair, how far it is off."""
    L = ["## Routed pairs (pair symmetry)", "",
         "| pair | C total P / N (fF) | off (fF, %) | C ground off (fF, %) | worst coupling off (fF) | findings |",
         "|---|---|---|---|---|---|"]
    for r in sy["routed"]:
        L.append(f"| {r['pair']} | {r['total_fF'][0]:.2f} / {r['total_fF'][1]:.2f} | {r['total_diff'][0]:.2f}, "
                 f"{r['total_diff'][1]:.1f} | {r['ground_diff'][0]:.2f}, {r['ground_diff'][1]:.1f} | "
                 f"{r['worst_coupling']:.2f} | {', '.join(sorted(set(r['findings']))) or '-'} |")
    return L + ["", "Aggressors and markers per pair: symmetry/report.md in the flow's output folder (not committed).", ""]


# each block's report writer (`pair-audit block --block B --report`; the PRBS block's is
# pair_audit/library/prbs.py's, called from its own driver)
REPORT_WRITERS = {"block": write_report,
                  "mixed": write_mixed_report}


def add_arguments(p):
    p.add_argument("--block", choices=sorted(BLOCKS), default="block",
                   help="which block of flow/ (its Verilog, placement plan, SDC, floorplan and report)")
    p.add_argument("--verilog", default=None, help="default: the block's flow/<block>.v")
    p.add_argument("--out", default=str(BUILD_DIR / "flow"))
    p.add_argument("--rows", type=int, default=None)
    p.add_argument("--util", type=float, default=None)
    p.add_argument("--no-drc", action="store_true")
    p.add_argument("--no-lvs", action="store_true")
    p.add_argument("--pair-rule", type=float, metavar="UM",
                   help="non-default rule: this spacing (um) around every differential pair's nets")
    p.add_argument("--plan", default=None,
                   help="pair-aware placement plan (default flow/<block>_place.yaml); 'none': global placement")
    p.add_argument("--sdc", help="constraints for STA (default: the block's flow/<block>.sdc)")
    p.add_argument("--symmetry", action="store_true",
                   help="pair symmetry (pair_audit.checks.symmetry) of the routed block: how far each pair is off")
    p.add_argument("--sim-ghz", type=float, nargs="+", help="prbs: clocks (GHz) of the full extracted transient (default 10)")
    p.add_argument("--bits", type=int, help="prbs: bits of the full transient (default 2 PRBS-7 periods + 14)")
    p.add_argument("--sweep", type=float, nargs="+", help="prbs: more clocks (GHz), short transients (48 bits)")
    p.add_argument("--no-sim", action="store_true", help="prbs: no extraction and transient")
    p.add_argument("--report", nargs="?", const="",
                   help="write the markdown report (default lib/reports/<block>.md)")


def run(args):
    b = BLOCKS[args.block]
    if args.block not in ("block", "mixed"):
        # the PRBS block has its own driver (flow, STA clock search,
        # extracted simulation, report)
        mod = __import__(f"pair_audit.library.{args.block}", fromlist=["run_block"])
        return mod.run_block(args, b)
    plan = args.plan or str(b["plan"])
    res = run_flow(args.verilog or b["verilog"], args.out, rows=args.rows or b["rows"], util=args.util or b["util"],
                   drc=not args.no_drc, lvs=not args.no_lvs, pair_rule=args.pair_rule, symmetry=args.symmetry,
                   plan=None if plan == "none" else plan, sdc=args.sdc or b["sdc"],
                   parasitics=b.get("parasitics", False))
    for k in ("die_um", "logic_cells", "fill_cells", "cell_area_um2", "wire_length_um", "route_drc",
              "drc_errors", "drc_by_rule", "lvs_match", "times"):
        if k in res:
            print(f"{k}: {res[k]}")
    for k in ("row_parity", "power_vias"):
        print(f"{k}: {'clean' if not res[k] else ''}")
        for p in res[k][:20]:
            print("  " + p)
    if args.report is not None:
        print(REPORT_WRITERS[args.block](res, args.report or b["report"]))
    if "symmetry" in res:
        sy = res["symmetry"]
        print(f"symmetry: {sy.get('error') or str(sy['routed_within_limits']) + ' of ' + str(len(sy['routed'])) + ' routed pairs within the limits'}; {sy['report']}")
        for r in sy.get("routed", []):
            print(f"  {r['pair']}: total {r['total_fF'][0]:.2f}/{r['total_fF'][1]:.2f} fF, off {r['total_diff'][0]:.2f} fF "
                  f"({r['total_diff'][1]:.1f} %){': ' + ', '.join(sorted(set(r['findings']))) if r['findings'] else ''}")
    if "sta" in res:
        print(f"sta: warnings {len(res['sta']['warnings'])}, errors {len(res['sta']['errors'])}, "
              f"worst slack {res['sta']['worst_slack']}")
        for w in res["sta"]["warnings"][:10]:
            print("  " + w)
    bad = (res["row_parity"] or res["power_vias"] or res["route_drc"] or res.get("drc_errors")
           or res.get("lvs_match") is False or ("sta" in res and (res["sta"]["warnings"] or res["sta"]["errors"])))
    return 1 if bad else 0


if __name__ == "__main__":
    from pair_audit.cli import main
    sys.exit(main(["block", *sys.argv[1:]]))

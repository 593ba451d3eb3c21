"""Extract (klayout-pex) and simulate a CML cell at its corners (ngspice).

Bench, per cell: an ideal differential source drives a driver cell (an
identical cell unless the spec names another), the driver drives the cell
under test (DUT), and the DUT drives one load cell per output. The input
sequence is random with a fixed seed. The reference is the cell's own Verilog
model, run with iverilog on the same input events: the DUT's inputs and
outputs are decoded at every bit's sample point and must equal the model.

Measured per corner: single-ended swing of every DUT output (worst eye:
lowest high sample minus highest low sample), propagation delay (differential
input 0-crossing to differential output 0-crossing), DUT supply current, and
VCE min/max of every HBT in the bench (limits 0.3 V and 1.6 V, DESIGN.md 2;
the minimum over the time the HBT conducts, Ic > 10% of the tail current, since
an off HBT is not saturated; the maximum over the whole run).

Netlists: `--netlist schematic` converts the cell's hand CDL to an ngspice
subcircuit; `--netlist extracted` (default) runs kpex (2.5D, CC) on the GDS and
converts its netlist. Bench files go to build/sim/<cell>/<n>/ (never into the
source tree); a `latest` link points to the newest run.

spec.yaml fields read here (the library's spec schema, cells/cml_buf_1/spec.yaml):
  bias: {VB: {nominal: 1.88}}       a voltage for every port that is neither
                                    a supply nor a signal pair; a key per
                                    corner name overrides nominal
  swing_single_ended: {nominal: 0.3, min: 0.25, max: 0.40}
  hbt_limits: {vce_min: 0.3, vce_max: 1.6}
  corners: {typ: {hbt, res, mos, temp, vcc}, slow: {...}}   (or a list of
                                    names from CORNERS: typ, slow, cold)
and the simulation's own section (all optional):
  sim:
    bits: 24, bit_period: 100p, seed: 1, rise: 10p
    sample: 0.5                     sample point, fraction of the bit
    clocks: [CK]                    clock inputs: toggle every bit, at
    clock_phase: 0.75               this fraction of the bit (data changes
                                    at 0): a latch's hold is then seen at
                                    the next sample, whose data has changed
    clock_start: 1                  the clocks' first bit (0: a divide-by-2,
                                    whose state only its holding latch
                                    keeps: CK low at the operating point
                                    holds it in the slave, whose outputs
                                    the initial guesses set as the model's)
    ic_outputs: false               true: the DUT's outputs are held (.ic) at
                                    the model's first value while ngspice
                                    finds the operating point (a divider
                                    may else sit at its metastable point)
    pins:                           per logical pin (A, B, D, CK, Z, Q...)
      A: {level: 0}                 level = VBE shifts below the collector
                                    level (0: collector level, 1: one
                                    emitter follower down); default 0
      B: {level: 1, driver: cml_ef_1}   driver cell for this input (default:
                                    the cell itself; its other inputs are held
                                    so that its output follows, found by
                                    running the Verilog model)
      Z: {level: 1, load: cml_and2_1, load_pin: B}   load cell for this
                                    output and (optional) its input to use;
                                    load: cap (+ load_ff: 5) a capacitor
                                    on each wire instead
    vbe: 0.88                       VBE used for shifted ideal levels
Signal pins are the X_P/X_N pairs of the CDL's .SUBCKT line; their direction
comes from the Verilog module.
"""
import json
import math
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pair_audit import BUILD_DIR, CELLS_DIR, ROOT
from pair_audit.kit import InputError, pdk_root
from pair_audit.runs import cpus

CORNERS = {
    "typ": {"vcc": 3.3, "temp": 25, "hbt": "hbt_typ", "res": "res_typ", "mos": "mos_tt"},
    "slow": {"vcc": 3.0, "temp": 125, "hbt": "hbt_wcs", "res": "res_wcs", "mos": "mos_ss"},
    "cold": {"vcc": 3.0, "temp": -40, "hbt": "hbt_wcs", "res": "res_wcs", "mos": "mos_ss"},
    "fast": {"vcc": 3.6, "temp": -40, "hbt": "hbt_bcs", "res": "res_bcs", "mos": "mos_ff"},
}
# The library's supply range (README, every spec's supply.VCC min/max): slow and
# cold sit at its bottom, fast at its top.
SUPPLY_RANGE = (3.0, 3.6)
SUPPLY_NAMES = ("VCC", "VDD")
GROUND_NAMES = ("VSS", "GND")
SUBSTRATE = ("sub!", "sub", "vsubs", "sub!:")
KPEX = ROOT / ".venv-pex/bin/kpex"


# --------------------------------------------------------------------------- spec

def _si(v):
    """'100p' / '1e-10' / 1e-10 -> float."""
    if isinstance(v, (int, float)):
        return float(v)
    m = re.fullmatch(r"\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*", str(v))
    if not m:
        raise InputError(f"not a number: {v!r}")
    mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}
    unit = m.group(2).lower()
    for suf in ("meg", "f", "p", "n", "u", "m", "k", "g", ""):
        if unit.startswith(suf) and (suf or unit in ("", "v", "a", "s", "ohm")):
            return float(m.group(1)) * mult[suf]
    raise InputError(f"not a number: {v!r}")


class Cell:
    """A cell's source files: spec.yaml, <name>.cdl, <name>.v (layout.py for the GDS)."""

    def __init__(self, name, cell_dir=None):
        self.name = name
        self.dir = Path(cell_dir) if cell_dir else CELLS_DIR / name
        if not self.dir.is_dir():
            raise InputError(f"unknown cell {name!r}: no folder {self.dir}")
        for what in ("spec.yaml", f"{name}.cdl", f"{name}.v"):
            if not (self.dir / what).is_file():
                raise InputError(f"cell {name}: missing {self.dir / what}")
        import yaml
        try:
            self.spec = yaml.safe_load((self.dir / "spec.yaml").read_text()) or {}
        except yaml.YAMLError as e:
            raise InputError(f"cell {name}: spec.yaml does not parse: {str(e).splitlines()[0]}")
        if not isinstance(self.spec, dict):
            raise InputError(f"cell {name}: spec.yaml is not a mapping")
        self.cdl = self.dir / f"{name}.cdl"
        self.verilog = self.dir / f"{name}.v"
        self.ports = cdl_ports(self.cdl.read_text(), name)
        self.vports = verilog_ports(self.verilog.read_text(), name)
        self.sim = self.spec.get("sim") or {}
        self._classify()

    # ---- pins
    def _classify(self):
        ports = self.ports
        up = {p.upper(): p for p in ports}
        self.vcc = next((up[n] for n in SUPPLY_NAMES if n in up), None)
        self.vss = next((up[n] for n in GROUND_NAMES if n in up), None)
        if not self.vcc or not self.vss:
            raise InputError(f"cell {self.name}: the CDL subcircuit has no VCC/VSS port")
        self.inputs, self.outputs = [], []
        vdir = {p.upper(): d for p, d in self.vports.items()}
        seen = set()
        for p in ports:
            m = re.fullmatch(r"(.+)_([PN])", p, re.I)
            if not m:
                continue
            base = m.group(1)
            if base.upper() in seen:
                continue
            pp, pn = up.get(f"{base}_P".upper()), up.get(f"{base}_N".upper())
            if not (pp and pn):
                raise InputError(f"cell {self.name}: pin {p} has no differential partner")
            d = vdir.get(pp.upper())
            if d not in ("input", "output"):
                raise InputError(f"cell {self.name}: pin {pp} is in the CDL but not an input/output of {self.verilog.name}")
            seen.add(base.upper())
            (self.inputs if d == "input" else self.outputs).append(base)
        if not self.inputs or not self.outputs:
            raise InputError(f"cell {self.name}: needs differential inputs and outputs (X_P/X_N)")
        self.bias = {}
        bias = self.spec.get("bias") or {}
        for p in ports:
            if p in (self.vcc, self.vss) or re.fullmatch(r".+_[PN]", p, re.I):
                continue
            val = bias.get(p, bias.get(p.upper()))
            if val is None:
                raise InputError(f"cell {self.name}: port {p} is neither a signal nor a supply and spec.yaml bias gives no voltage for it")
            self.bias[p] = val
        clocks = self.sim.get("clocks") or []
        self.clocks = [c for c in self.inputs if c.upper() in {str(x).upper() for x in clocks}]

    def pin_spec(self, base):
        pins = self.sim.get("pins") or {}
        return pins.get(base) or pins.get(base.upper()) or {}

    def level(self, base):
        return int(self.pin_spec(base).get("level", 0))

    def bias_value(self, pin, corner):
        v = self.bias[pin]
        from pair_audit.library import bias
        if bias.is_source(v):
            return bias.vb(self.corner(corner), v["source"])
        if isinstance(v, dict):
            v = v.get(corner, v.get("nominal"))
            if v is None:
                raise InputError(f"cell {self.name}: bias {pin} has no value for corner {corner} and no nominal")
        return _si(v)

    def corner(self, name):
        c = self.spec.get("corners")
        table = dict(CORNERS)
        if isinstance(c, dict):
            for k, v in c.items():
                table[k] = {**CORNERS.get(k, {}), **(v or {})}
        if name not in table:
            raise InputError(f"unknown corner {name!r} (known: {', '.join(table)})")
        return table[name]

    def spec_corners(self):
        c = self.spec.get("corners") or ["typ", "slow"]
        return list(c.keys()) if isinstance(c, dict) else list(c)

    @property
    def swing(self):
        s = self.spec.get("swing_single_ended") or {}
        return _si(s.get("nominal", self.spec.get("swing", 0.3)))

    @property
    def swing_limits(self):
        s = self.spec.get("swing_single_ended") or {}
        lo, hi = self.spec.get("swing_limits", [s.get("min", 0.25), s.get("max", 0.40)])
        return _si(lo), _si(hi)

    @property
    def vce_limits(self):
        h = self.spec.get("hbt_limits") or {}
        lo, hi = self.spec.get("vce_limits", [h.get("vce_min", 0.3), h.get("vce_max", 1.6)])
        return _si(lo), _si(hi)


# --------------------------------------------------------------------------- netlists

def _join_continuations(text):
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _subckt_block(text, name):
    """Lines (continuations joined) of subcircuit `name`: (header tokens, body lines)."""
    lines = _join_continuations(text)
    hdr, body, inside = None, [], False
    for line in lines:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        t = s.split()
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == name.lower():
            hdr, inside = t, True
            continue
        if inside and t[0].lower().startswith(".ends"):
            return hdr, body
        if inside:
            body.append(s)
    if hdr is None:
        raise InputError(f"no .SUBCKT {name} in the netlist")
    raise InputError(f".SUBCKT {name} has no .ENDS")


def cdl_ports(text, name):
    hdr, _ = _subckt_block(text, name)
    return [p for p in hdr[2:] if "=" not in p]


def _clean_net(n):
    n = n.replace("\\", "")
    if n.lower() in SUBSTRATE:
        return "0"
    return re.sub(r"[^A-Za-z0-9_]", lambda m: "_" if m.group(0) != "$" else "n_", n)


def _params(tokens):
    out = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k.lower().lstrip("$")] = v
    return out


# the kit's MOS (lv: 1.2 V core, hv: 3.3 V); the interface cells use them
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def _device(tokens):
    """Parse one device line into (kind, name, nets, params) with kind in
    {'npn13G2', 'rppd', 'ptap1', 'c', ...}. Handles CDL (Q.., R.. with
    $SUB=/$[model]) and SPICE (X..) forms as the kit LVS and kpex write them."""
    t = [x for x in tokens if x not in ("/", "\\")]
    t = [re.sub(r"^\$\[(.+)\]$", r"\1", x) for x in t]
    name = t[0]
    pos = [x for x in t[1:] if "=" not in x]
    params = _params(t[1:])
    models = ("npn13g2", "npn13g2l", "npn13g2v", "rppd", "res_rppd", "rsil", "res_rsil",
              "rhigh", "res_rhigh", "ptap1", "ntap1") + MOS_MODELS
    midx = next((i for i, x in enumerate(pos) if x.lower() in models), None)
    c0 = name[0].upper()
    if midx is None:
        if c0 == "C":
            return "c", name, pos[:2], {"value": pos[2] if len(pos) > 2 else params.get("c")}
        if c0 == "R" and len(pos) >= 3:
            return "r", name, pos[:2], {"value": pos[2]}
        raise InputError(f"device {name}: unknown model in '{' '.join(tokens)}'")
    model = pos[midx].lower().replace("res_", "")
    nets = pos[:midx]
    if model.startswith("npn13g2"):
        model = {"npn13g2": "npn13G2", "npn13g2l": "npn13G2l", "npn13g2v": "npn13G2v"}[model]
        if len(nets) == 3:
            nets = nets + [params.get("sub", "sub!")]
        if len(nets) != 4:
            raise InputError(f"device {name}: npn needs C B E S, got {nets}")
    elif model in MOS_MODELS:
        if len(nets) != 4:
            raise InputError(f"device {name}: {model} needs D G S B, got {nets}")
    elif model in ("rppd", "rsil", "rhigh"):
        nets = [n for n in nets if not re.fullmatch(r"[-+]?[\d.]+(e[-+]?\d+)?[a-z]*", n, re.I)]
        if len(nets) == 2:
            nets = nets + [params.get("sub", "sub!")]
        if len(nets) != 3:
            raise InputError(f"device {name}: {model} needs 2 or 3 nets, got {nets}")
    return model, name, nets, params


def to_ngspice(text, name, ports, source):
    """Convert a cell netlist (hand CDL or kpex output) to an ngspice subcircuit
    `name` with `ports` in the given order. Returns (text, hbts) where hbts is a
    list of (device name, collector net, emitter net) in subcircuit terms."""
    hdr, body = _subckt_block(text, name)
    have = {_clean_net(p).lower() for p in hdr[2:] if "=" not in p}
    lines = [f"* {name}: converted from {source}",
             f".subckt {name} " + " ".join(ports)]
    hbts, n = [], 0
    body_nets = set()
    for s in body:
        t = s.split()
        if t[0].startswith("."):
            if t[0].lower() in (".param",):
                lines.append(s)
                continue
            raise InputError(f"{source}: unsupported line in {name}: {s}")
        kind, dname, nets, p = _device(t)
        nets = [_clean_net(x) for x in nets]
        body_nets.update(x.lower() for x in nets)
        n += 1
        iname = re.sub(r"[^A-Za-z0-9_]", "", dname) or "d"
        if kind.startswith("npn13G2"):
            nx = p.get("nx", "1")
            extra = f" Nx={nx}"
            if p.get("m", "1") not in ("1", "1.0"):
                extra += f" m={p['m']}"
            lines.append(f"XQ{n}_{iname} {' '.join(nets)} {kind}{extra}")
            hbts.append((f"XQ{n}_{iname}", nets[0], nets[2], nets[1]))
        elif kind in ("rppd", "rsil", "rhigh"):
            w, length = p.get("w"), p.get("l")
            if not w or not length:
                raise InputError(f"{source}: resistor {dname} without w/l")
            extra = ""
            if p.get("b", "0") not in ("0", "0.0"):
                extra += f" b={p['b']}"
                if p.get("ps") and _si(p["ps"]) > 0:
                    extra += f" ps={p['ps']}"
            if p.get("m", "1") not in ("1", "1.0"):
                extra += f" m={p['m']}"
            lines.append(f"XR{n}_{iname} {' '.join(nets)} {kind} w={w} l={length}{extra}")
        elif kind in MOS_MODELS:
            w, length = p.get("w"), p.get("l")
            if not w or not length:
                raise InputError(f"{source}: MOS {dname} without w/l")
            extra = "".join(f" {k}={p[k]}" for k in ("ng", "m") if k in p)
            lines.append(f"XM{n}_{iname} {' '.join(nets)} {kind} w={w} l={length}{extra}")
        elif kind in ("ptap1", "ntap1"):
            # substrate/well tie: the substrate is the global ground 0 in the
            # bench, tied to VSS; the tap's resistance is not simulated.
            lines.append(f"* {dname}: {kind} {' '.join(nets)} (tie, not simulated)")
        elif kind == "c":
            a, b = nets
            if a == b:
                continue
            lines.append(f"C{n} {a} {b} {p['value']}")
        elif kind == "r":
            lines.append(f"R{n} {' '.join(nets)} {p['value']}")
        else:
            raise InputError(f"{source}: device {dname}: model {kind} not supported")
    missing = [p for p in ports if _clean_net(p).lower() not in have | body_nets]
    if missing:
        raise InputError(f"{source}: ports {', '.join(missing)} of {name} are not in the netlist")
    if not hbts:
        raise InputError(f"{source}: no npn13G2 in {name}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", hbts


# --------------------------------------------------------------------------- extraction

def extract(cell, gds, out_dir, timeout=900):
    """Run kpex 2.5D CC on the GDS with the cell's CDL; return (netlist path, seconds).
    kpex's own copy of the LVS must match, or the same deck with simplify (series
    resistor segments and MOS fingers combined, as the kit's run_lvs.py does)."""
    if not KPEX.exists():
        raise InputError(f"klayout-pex not installed: {KPEX} (run make setup)")
    gds = Path(gds)
    if not gds.is_file():
        raise InputError(f"no GDS {gds}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
               PDK=os.environ.get("PDK", "ihp-sg13g2"))
    cmd = [str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds),
           "--schematic", str(cell.cdl), "--cell", cell.name, "--2.5D", "--mode", "CC",
           "--out-dir", str(out_dir)]
    t0 = time.time()
    proc = subprocess.run(cmd, capture_output=True, text=True, env=env, timeout=timeout)
    dt = time.time() - t0
    (out_dir / "kpex.stdout").write_text(proc.stdout + proc.stderr)
    nets = sorted(out_dir.glob(f"**/{cell.name}_k25d_pex_netlist.spice"))
    if proc.returncode != 0 or not nets:
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-3:]
        raise InputError(f"kpex extraction of {cell.name} failed (rc {proc.returncode}): {' | '.join(tail)}")
    log = proc.stdout + proc.stderr
    if "Netlists match" not in log:
        ok, why = kpex_lvs_simplified(cell, gds, nets[0].parent, env)
        if not ok:
            raise InputError(f"kpex's LVS of {cell.name} does not match its CDL (see {out_dir / 'kpex.stdout'}"
                             f"{why}): fix LVS first")
    return nets[0], dt


# kpex runs its copy of the kit's LVS deck with -rd no_simplify=true and
# combine_devices=false (klayout_pex/klayout/lvs_runner.py): a resistor drawn as
# segments in series that a schematic writes as one device (the library's hand
# schematics write the pieces, issue 24) or a MOS drawn as fingers (cml2cmos_1's
# PMOS, ng=16) stays one device per segment and cannot match the schematic's one
# device, where the kit's run_lvs.py (simplify on by default) combines them and
# matches. The extraction itself (nets, shapes, capacitances) does not depend on it.
KPEX_LVS_DECK = "klayout_pex/pdk/ihp-sg13g2/libs.tech/kpex/sg13g2.lvs"
KPEX_LVS_RD = {"thr": "2", "run_mode": "deep", "spice_net_names": "true", "spice_comments": "false",
               "scale": "false", "schematic_simplify": "false", "net_only": "false", "top_lvl_pins": "true",
               "combine": "false", "combine_devices": "false", "purge": "false", "purge_nets": "false"}
LVS_SIMPLIFIED = "lvs_simplified"


def kpex_lvs_deck():
    decks = sorted((ROOT / ".venv-pex").glob("lib/python3*/site-packages/" + KPEX_LVS_DECK))
    return decks[0] if decks else None


def kpex_lvs_simplified(cell, gds, pex_dir, env=None, timeout=900):
    """When kpex's own LVS (no_simplify) does not match: the same deck, same
    layout and schematic, everything as kpex sets it except no_simplify=false
    (the kit's default: series resistor segments and MOS fingers combined).
    -> (matched, text for the error). Its lvsdb, pex_dir/lvs_simplified/<cell>.lvsdb,
    carries the schematic's names for the nets kpex extracted (same deck, same
    extraction, same net names)."""
    deck, exe = kpex_lvs_deck(), shutil.which("klayout")
    if deck is None or exe is None:
        return False, "; no kpex LVS deck or klayout binary to re-run it with simplify"
    d = Path(pex_dir) / LVS_SIMPLIFIED
    d.mkdir(parents=True, exist_ok=True)
    db = d / f"{cell.name}.lvsdb"
    rd = dict(KPEX_LVS_RD, input=str(Path(gds).resolve()), report=str(db),
              target_netlist=str(d / f"{cell.name}_extracted.cir"), schematic=str(Path(cell.cdl).resolve()),
              no_simplify="false", verbose="false")
    cmd = [exe, "-b", "-r", str(deck)] + [x for k, v in rd.items() for x in ("-rd", f"{k}={v}")]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=env, timeout=timeout)
    log = proc.stdout + proc.stderr
    (d / "lvs.log").write_text(log)
    if proc.returncode == 0 and "Netlists match" in log and "Netlists don't match" not in log and db.is_file():
        (d / "NOTE").write_text("kpex's LVS (no_simplify) did not match; the same deck with simplify "
                                "(series segments and fingers combined, the kit's default) matches\n")
        return True, ""
    return False, f"; nor with simplify (series segments and fingers combined): {d / 'lvs.log'}"


def cell_netlist(cell, kind, work, gds=None):
    """ngspice subcircuit text for cell (kind 'schematic' or 'extracted')."""
    info = {}
    if kind == "schematic":
        text, hbts = to_ngspice(cell.cdl.read_text(), cell.name, cell.ports, cell.cdl.name)
    elif kind == "extracted":
        if gds is None:
            from pair_audit.library.cells import build_cell
            gds = build_cell(cell.name, Path(work) / "gds")
        path, dt = extract(cell, gds, Path(work) / f"pex_{cell.name}")
        info["extract_s"] = dt
        info["pex_netlist"] = str(path)
        text, hbts = to_ngspice(path.read_text(), cell.name, cell.ports, path.name)
    else:
        raise InputError(f"unknown netlist kind {kind!r}")
    return text, hbts, info


def instance_line(name, cell, conn, vcc, bias_net):
    """The X line of a library cell in a bench: each port from conn, else the
    cell's supply on vcc, its ground on 0, a bias pin on bias_net(pin); a port
    left without a net is bad input."""
    nets = []
    for p in cell.ports:
        if p in conn:
            nets.append(conn[p])
        elif p == cell.vcc:
            nets.append(vcc)
        elif p == cell.vss:
            nets.append("0")
        elif p in cell.bias:
            nets.append(bias_net(p))
        else:
            raise InputError(f"bench {name}: port {p} of {cell.name} left open")
    return f"X{name} {' '.join(nets)} {cell.name}"


# --------------------------------------------------------------------------- Verilog model

def _strip_comments(s):
    s = re.sub(r"/\*.*?\*/", " ", s, flags=re.S)
    return re.sub(r"//[^\n]*", " ", s)


def verilog_ports(text, name):
    src = _strip_comments(text)
    m = re.search(r"\bmodule\s+" + re.escape(name) + r"\b(.*?)\bendmodule\b", src, re.S)
    if not m:
        raise InputError(f"no module {name} in the Verilog")
    body = m.group(1)
    ports = {}
    for dm in re.finditer(r"\b(input|output|inout)\b(.*?)(?=\binput\b|\boutput\b|\binout\b|[;)])", body, re.S):
        d = dm.group(1)
        rest = re.sub(r"\b(wire|reg|logic|signed|tri|supply0|supply1)\b|\[[^\]]*\]", " ", dm.group(2))
        for nm in re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", rest):
            ports[nm] = d
    if not ports:
        raise InputError(f"module {name}: no ports found")
    return ports


def run_model(cell, events, samples, outs, work):
    """Run the cell's Verilog with iverilog. events: list of (time_ps, base, bit);
    samples: times (ps); returns {base: [bits]} for the requested output bases."""
    work = Path(work).resolve()  # vvp runs in it: the paths given to iverilog stay valid
    work.mkdir(parents=True, exist_ok=True)
    vp = cell.vports
    decl, conn = [], []
    for p, d in vp.items():
        if d == "input":
            decl.append(f"  reg {p};")
        else:
            decl.append(f"  wire {p};")
        conn.append(f".{p}({p})")
    init = []
    for p, d in vp.items():
        if d != "input" or re.fullmatch(r".+_[PN]", p, re.I):
            continue
        init.append(f"    {p} = 1'b{0 if p.upper() in GROUND_NAMES else 1};")
    stim, now = [], 0
    for t, base, bit in sorted(events, key=lambda e: e[0]):
        if t > now:
            stim.append(f"    #{t - now};")
            now = t
        stim.append(f"    {base}_P = 1'b{bit}; {base}_N = 1'b{1 - bit};")
    mon, now = [], 0
    fmt = " ".join("%b%b" for _ in outs)
    args = ", ".join(f"{o}_P, {o}_N" for o in outs)
    for t in samples:
        mon.append(f"    #{t - now} $display(\"S {fmt}\", {args});")
        now = t
    tb = "\n".join([
        "`timescale 1ps/1fs", "module tb_model;", *decl,
        f"  {cell.name} dut({', '.join(conn)});",
        "  initial begin", *init, *stim, "  end",
        "  initial begin", *mon, "    $finish;", "  end", "endmodule", ""])
    (work / "tb_model.v").write_text(tb)
    vvp = work / "tb_model.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(work / "tb_model.v"), str(cell.verilog)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise InputError(f"iverilog on {cell.verilog.name} failed: {r.stderr.strip().splitlines()[0] if r.stderr.strip() else r.returncode}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=work)
    rows = [ln.split()[1:] for ln in r.stdout.splitlines() if ln.startswith("S ")]
    if len(rows) != len(samples):
        raise InputError(f"Verilog model of {cell.name} gave {len(rows)} samples, expected {len(samples)}")
    res = {o: [] for o in outs}
    for row in rows:
        for o, v in zip(outs, row):
            if v not in ("10", "01"):
                raise InputError(f"Verilog model of {cell.name}: {o}_P/{o}_N = {v[0]}/{v[1]} is not a differential value")
            res[o].append(1 if v == "10" else 0)
    return res


def follow_setting(cell, pin, work):
    """Hold values for a driver cell's other inputs so that one of its outputs
    follows input `pin`: returns (output base, inverted, {other input: bit})."""
    others = [i for i in cell.inputs if i != pin]
    pattern = [0, 1, 0, 1, 1, 0]
    for k in range(2 ** len(others)):
        hold = {o: (k >> j) & 1 for j, o in enumerate(others)}
        ev = [(0, o, b) for o, b in hold.items()]
        ev += [(10 + 100 * i, pin, b) for i, b in enumerate(pattern)]
        samples = [60 + 100 * i for i in range(len(pattern))]
        got = run_model(cell, ev, samples, cell.outputs, work)
        for o in cell.outputs:
            if got[o] == pattern:
                return o, False, hold
            if got[o] == [1 - b for b in pattern]:
                return o, True, hold
    raise InputError(f"cell {cell.name}: no setting of its other inputs makes an output follow {pin}")


# --------------------------------------------------------------------------- bench


def write_spiceinit(d, klu=False):
    """The kit's .spiceinit in folder d, plus `set num_threads=1` (and with klu,
    `option klu`: see liberty.Deck.write).

    ngspice is built with OpenMP and, unless told otherwise, loads the devices
    with 2 threads whatever OMP_NUM_THREADS says (it calls omp_set_num_threads
    with its own `num_threads`, default 2). On our cell benches the second
    thread gains nothing (measured, 36-copy latch bench alone on a quiet core:
    4.8 s wall/4.8 s CPU with 1 thread, 5.7 s wall/10.2 s CPU with 2) and
    its spin-waiting makes runs 10x slower when the machine is
    oversubscribed. One thread per ngspice, and the callers run about nproc
    of them at once."""
    d = Path(d)
    text = (pdk_root() / "libs.tech/ngspice/.spiceinit").read_text()
    text = text.rstrip("\n") + "\n\n* pair-audit: one thread per ngspice (sim.write_spiceinit)\nset num_threads=1\n"
    if klu:
        text += "option klu\n"
    (d / ".spiceinit").write_text(text)


def _pwl(times_vals):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in times_vals) + ")"


class Bench:
    """Writes the deck for one cell, netlist kind and corner into run_dir."""

    def __init__(self, cell, corner, run_dir, netlists, seed=None, bits=None):
        self.cell = cell
        self.cname = corner
        self.c = cell.corner(corner)
        self.run_dir = Path(run_dir)
        self.netlists = netlists  # cell name -> (subckt text, hbts)
        sim = cell.sim
        self.T = _si(sim.get("bit_period", "100p"))
        self.n = int(bits or sim.get("bits", 24))
        self.seed = int(sim.get("seed", 1) if seed is None else seed)
        self.sample = float(sim.get("sample", 0.5))
        self.clock_phase = float(sim.get("clock_phase", 0.75))
        self.clock_start = int(sim.get("clock_start", 1))
        self.rise = _si(sim.get("rise", "10p"))
        self.vbe = _si(sim.get("vbe", 0.88))

    @staticmethod
    def ic_vec(path):
        """ngspice vector of the collector current of the VBIC inside npn13G2 instance `path`."""
        return f"@q.{path.lower()}.qnpn13g2[ic]"

    # logic levels of a pin: (high, low)
    def levels(self, cell, base):
        hi = self.c["vcc"] - cell.level(base) * self.vbe
        return hi, hi - cell.swing

    def first_defined_bit(self):
        """First bit whose output the cell itself defines: 1 for a combinational
        cell (bit 0 starts from the operating point); for a clocked cell, the
        first bit sampled after the clock has made both transitions (a latch or
        master-slave flop without reset powers up in either state, or between
        them when the operating point is the balanced one: the Verilog model's
        initial value is not the cell's)."""
        if not self.cell.clocks:
            return 1
        ck = self.cell.clocks[0]
        tr, last = [], self.seq[ck][0]
        for t, i, b in sorted(self.events):
            if i == ck and b != last:
                tr.append(t)
                last = b
        if len(tr) < 2:
            return 1
        return max(1, next((k for k, s in enumerate(self.samples) if s > tr[1]), self.n))

    def sequences(self):
        rnd = random.Random(self.seed)
        seq = {}
        for i in self.cell.inputs:
            if i in self.cell.clocks:
                seq[i] = [(k + self.clock_start) % 2 for k in range(self.n)]
            else:
                seq[i] = [rnd.randint(0, 1) for _ in range(self.n)]
        return seq

    def events_ps(self, seq):
        Tps = round(self.T * 1e12)
        ev = []
        for i, bits in seq.items():
            off = round(self.clock_phase * Tps) if i in self.cell.clocks else 0
            for k, b in enumerate(bits):
                ev.append((k * Tps + off, i, b))
        samples = [round(k * Tps + self.sample * Tps) for k in range(self.n)]
        return ev, samples

    def _inst(self, name, cell, conn, vcc):
        return instance_line(name, cell, conn, vcc, lambda p: f"bias_{cell.name}_{p}".lower())

    def write(self, work_model):
        cell, c = self.cell, self.c
        d = self.run_dir
        d.mkdir(parents=True, exist_ok=True)
        write_spiceinit(d)
        seq = self.sequences()
        ev, samples = self.events_ps(seq)
        exp = run_model(cell, ev, samples, cell.outputs, work_model)
        self.seq, self.samples, self.expected = seq, samples, exp
        self.events = ev
        used = {cell.name: cell}
        body, sources, probes = [], [], []
        hbt_probes = []  # (instance path, c node, e node)
        self.hbt_nets = {}
        biases = {}

        def add_bias(cl):
            for p in cl.bias:
                biases[f"bias_{cl.name}_{p}".lower()] = cl.bias_value(p, self.cname)

        def hbts_of(inst, cl):
            for dev, cn, en, bn in self.netlists[cl.name][1]:
                def node(n):
                    if n == "0":
                        return "0"
                    for p, net in inst_conn[inst].items():
                        if p.lower() == n.lower():
                            return net
                    return f"x{inst}.{n}".lower()
                hbt_probes.append((f"X{inst}.{dev}", node(cn), node(en)))
                self.hbt_nets[f"X{inst}.{dev}".lower()] = f"C={cn} B={bn} E={en}"

        inst_conn = {}
        add_bias(cell)
        # DUT
        dut_conn = {}
        for i in cell.inputs:
            dut_conn[f"{i}_P"] = f"{i.lower()}_p"
            dut_conn[f"{i}_N"] = f"{i.lower()}_n"
        for o in cell.outputs:
            dut_conn[f"{o}_P"] = f"{o.lower()}_p"
            dut_conn[f"{o}_N"] = f"{o.lower()}_n"
        full_dut = {p: dut_conn.get(p) for p in cell.ports}
        body.append(self._inst("dut", cell, dut_conn, "vcc_dut"))
        inst_conn["dut"] = {p: (n if n else ("vcc_dut" if p == cell.vcc else "0" if p == cell.vss else f"bias_{cell.name}_{p}".lower()))
                            for p, n in full_dut.items()}
        # drivers
        Tsrc = self.T
        for i in cell.inputs:
            dname = cell.pin_spec(i).get("driver", cell.name)
            dcell = cell if dname == cell.name else Cell(dname, cell.dir.parent / dname)
            used[dcell.name] = dcell
            add_bias(dcell)
            # the driver input: the one with the DUT pin's own name if it has it, else its first
            # the driver's input: the DUT pin's own name if the driver's output
            # can follow it, else the first input that it can follow (a latch
            # driving a clock pin passes its D input, its own clock held)
            cands = ([i] if i in dcell.inputs else []) + [x for x in dcell.inputs if x != i]
            for dpin in cands:
                try:
                    out, inv, hold = follow_setting(dcell, dpin, Path(work_model) / f"follow_{dcell.name}_{dpin}")
                    break
                except InputError:
                    continue
            else:
                raise InputError(f"driver {dcell.name}: no input that its output can follow")
            if dcell.level(out) != cell.level(i):
                raise InputError(f"driver {dcell.name}.{out} (level {dcell.level(out)}) does not match {cell.name}.{i} (level {cell.level(i)}): set sim.pins.{i}.driver")
            conn = {f"{out}_P": f"{i.lower()}_n" if inv else f"{i.lower()}_p",
                    f"{out}_N": f"{i.lower()}_p" if inv else f"{i.lower()}_n"}
            for o in dcell.outputs:
                if o != out:
                    conn[f"{o}_P"], conn[f"{o}_N"] = f"drv_{i}_{o}_p".lower(), f"drv_{i}_{o}_n".lower()
            src = f"src_{i}".lower()
            conn[f"{dpin}_P"], conn[f"{dpin}_N"] = f"{src}_p", f"{src}_n"
            hi, lo = self.levels(dcell, dpin)
            off = self.clock_phase * Tsrc if i in cell.clocks else 0.0
            wp, wn = [(0.0, hi if seq[i][0] else lo)], [(0.0, lo if seq[i][0] else hi)]
            for k in range(1, self.n):
                if seq[i][k] != seq[i][k - 1]:
                    t0 = k * Tsrc + off
                    a, b = (lo, hi) if seq[i][k] else (hi, lo)
                    wp += [(t0, a), (t0 + self.rise, b)]
                    wn += [(t0, b), (t0 + self.rise, a)]
            sources.append(f"V{src}_p {src}_p 0 {_pwl(wp)}")
            sources.append(f"V{src}_n {src}_n 0 {_pwl(wn)}")
            for h, b in hold.items():
                hh, hl = self.levels(dcell, h)
                nm = f"hold_{i}_{h}".lower()
                conn[f"{h}_P"], conn[f"{h}_N"] = f"{nm}_p", f"{nm}_n"
                sources.append(f"V{nm}_p {nm}_p 0 {hh if b else hl}")
                sources.append(f"V{nm}_n {nm}_n 0 {hl if b else hh}")
            body.append(self._inst(f"drv_{i}".lower(), dcell, conn, "vcc"))
            inst_conn[f"drv_{i}".lower()] = {p: conn.get(p, "vcc" if p == dcell.vcc else "0" if p == dcell.vss else f"bias_{dcell.name}_{p}".lower()) for p in dcell.ports}
            hbts_of(f"drv_{i}".lower(), dcell)
        hbts_of("dut", cell)
        # loads
        for o in cell.outputs:
            lname = cell.pin_spec(o).get("load", cell.name)
            if lname == "cap":
                # a capacitor on each wire (sim.pins.Z.load_ff, fF): for an output
                # no cell of the library takes (cml_ef_1's one-VBE-lower level)
                cf = float(cell.pin_spec(o).get("load_ff", 5.0))
                for s_ in "pn":
                    sources.append(f"Cload_{o.lower()}_{s_} {o.lower()}_{s_} 0 {cf}f")
                continue
            lcell = cell if lname == cell.name else Cell(lname, cell.dir.parent / lname)
            used[lcell.name] = lcell
            add_bias(lcell)
            lpin = cell.pin_spec(o).get("load_pin")
            if lpin is not None and lpin not in lcell.inputs:
                raise InputError(f"sim.pins.{o}.load_pin: {lcell.name} has no input {lpin}")
            if lpin is None:
                lpin = next((x for x in lcell.inputs if lcell.level(x) == cell.level(o) and x not in lcell.clocks), None)
            if lpin is None:
                raise InputError(f"load {lcell.name} has no input at the level of {cell.name}.{o}: set sim.pins.{o}.load")
            conn = {f"{lpin}_P": f"{o.lower()}_p", f"{lpin}_N": f"{o.lower()}_n"}
            for x in lcell.inputs:
                if x != lpin:
                    hh, hl = self.levels(lcell, x)
                    nm = f"lhold_{o}_{x}".lower()
                    conn[f"{x}_P"], conn[f"{x}_N"] = f"{nm}_p", f"{nm}_n"
                    sources.append(f"V{nm}_p {nm}_p 0 {hh}")
                    sources.append(f"V{nm}_n {nm}_n 0 {hl}")
            for x in lcell.outputs:
                conn[f"{x}_P"], conn[f"{x}_N"] = f"load_{o}_{x}_p".lower(), f"load_{o}_{x}_n".lower()
            body.append(self._inst(f"load_{o}".lower(), lcell, conn, "vcc"))
            inst_conn[f"load_{o}".lower()] = {p: conn.get(p, "vcc" if p == lcell.vcc else "0" if p == lcell.vss else f"bias_{lcell.name}_{p}".lower()) for p in lcell.ports}
            hbts_of(f"load_{o}".lower(), lcell)
        for cl in used.values():
            if cl.name not in self.netlists:
                raise InputError(f"bench needs a netlist of {cl.name}")
        tstop = self.n * self.T
        sig = [f"{x.lower()}_{s}" for x in cell.inputs + cell.outputs for s in "pn"]
        nodes = sorted({n for _, a, b in hbt_probes for n in (a, b) if n != "0"} | set(sig))
        self.nodes = nodes
        self.hbt_probes = hbt_probes
        # initial guesses at the DUT's pins (saves ngspice's gmin stepping)
        ns = []
        for b, bit in [(i, seq[i][0]) for i in cell.inputs] + [(o, exp[o][0]) for o in cell.outputs]:
            hi, lo = self.levels(cell, b)
            ns += [f"v({b.lower()}_p)={hi if bit else lo:.4g}", f"v({b.lower()}_n)={lo if bit else hi:.4g}"]
        # sim.ic_outputs: the DUT's outputs held at the model's first value while
        # ngspice finds the operating point (.ic), not only guessed (.nodeset): a
        # divide-by-2 otherwise may settle at its symmetric (metastable) point
        ic = []
        if cell.sim.get("ic_outputs"):
            for o in cell.outputs:
                hi, lo = self.levels(cell, o)
                bit = exp[o][0]
                ic += [f"v({o.lower()}_p)={hi if bit else lo:.4g}", f"v({o.lower()}_n)={lo if bit else hi:.4g}"]
        deck = [f"* pair-audit bench: {cell.name}, corner {self.cname}, seed {self.seed}, {self.n} bits of {self.T * 1e12:.0f} ps",
                f".lib cornerHBT.lib {c['hbt']}",
                f".lib cornerRES.lib {c['res']}",
                ".include cells.sp",
                f".temp {c['temp']}",
                ".options method=gear",
                ".nodeset " + " ".join(ns),
                *([".ic " + " ".join(ic)] if ic else []),
                f"Vvcc vcc 0 {c['vcc']}",
                f"Vvcc_dut vcc_dut 0 {c['vcc']}",
                *[f"V{n} {n} 0 {v}" for n, v in biases.items()],
                *sources, *body,
                ".control",
                "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                "save all " + " ".join(self.ic_vec(h) for h, _, _ in hbt_probes),
                f"tran {self.T / 200:.4g} {tstop:.6g} 0 {self.T / 100:.4g}",
                "wrdata waves.txt " + " ".join(f"v({n})" for n in nodes) + " i(vvcc_dut) "
                + " ".join(self.ic_vec(h) for h, _, _ in hbt_probes),
                "rusage time", "quit", ".endc", ".end", ""]
        (d / "cells.sp").write_text("".join(self.netlists[n][0] for n in used))
        (d / "bench.cir").write_text("\n".join(deck))
        return d / "bench.cir"


def run_ngspice(deck, timeout=1800):
    # one thread each: the caller runs several ngspice at once (nproc/2)
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2",
               OMP_NUM_THREADS=os.environ.get("OMP_NUM_THREADS", "1"))
    t0 = time.time()
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                              text=True, env=env, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice did not finish {deck} within {timeout} s")
    dt = time.time() - t0
    log = "\n".join(ln for ln in (proc.stdout + proc.stderr).splitlines() if "vmax" not in ln.lower())
    (deck.parent / "ngspice.log").write_text(log)
    waves = deck.parent / "waves.txt"
    if proc.returncode != 0 or not waves.is_file():
        err = [ln for ln in log.splitlines() if "error" in ln.lower() or "too small" in ln.lower()]
        raise SimError(f"ngspice failed on {deck} (rc {proc.returncode}): {err[0] if err else log.splitlines()[-1:] }")
    if "simulation(s) aborted" in log:
        # ngspice exits 0 and writes what it has (nothing past the failing point):
        # a transient that did not run is a failed bench, not a short waveform
        err = [ln for ln in log.splitlines() if "too small" in ln.lower() or "abort" in ln.lower()]
        raise SimError(f"ngspice transient aborted on {deck}: {err[0]}")
    m = re.search(r"Total analysis time \(seconds\) = ([-+\d.eE]+)", log)
    return waves, dt, (float(m.group(1)) if m else None)


class SimError(Exception):
    pass


def read_waves(path):
    with open(path) as f:
        head = f.readline().split()
        cols = [[] for _ in head]
        for line in f:
            v = line.split()
            if len(v) != len(head):
                continue
            for c, x in zip(cols, v):
                c.append(float(x))
    return {h.lower(): c for h, c in zip(head, cols)}


def _interp(t, y, x):
    import bisect
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return y[0]
    if i >= len(t):
        return y[-1]
    t0, t1 = t[i - 1], t[i]
    return y[i - 1] + (y[i] - y[i - 1]) * (x - t0) / (t1 - t0) if t1 > t0 else y[i]


def _crossings(t, y, tmin):
    out = []
    for k in range(1, len(t)):
        if t[k] < tmin:
            continue
        if (y[k - 1] < 0) != (y[k] < 0) and y[k] != y[k - 1]:
            x = t[k - 1] + (t[k] - t[k - 1]) * (0 - y[k - 1]) / (y[k] - y[k - 1])
            out.append((x, 1 if y[k] > y[k - 1] else 0))
    return out


def measure(bench, waves):
    cell = bench.cell
    w = read_waves(waves)
    t = w["time"]
    v = lambda n: w[f"v({n})"]
    T = bench.T
    skip = 1  # the first bit starts from the operating point
    res = {"corner": bench.cname, "vcc": bench.c["vcc"], "temp": bench.c["temp"], "bits": bench.n,
           "bit_period_ps": T * 1e12, "seed": bench.seed, "errors": []}
    samp = [s * 1e-12 for s in bench.samples]
    # decode DUT inputs and outputs
    mism = []
    for i in cell.inputs:
        d = [v(f"{i.lower()}_p")[k] - v(f"{i.lower()}_n")[k] for k in range(len(t))]
        got = [1 if _interp(t, d, s) > 0 else 0 for s in samp]
        # the input's value at the sample point (a clock changes at clock_phase)
        late = i in cell.clocks and bench.clock_phase > bench.sample
        want = [bench.seq[i][k - 1] if late and k else bench.seq[i][k] for k in range(bench.n)]
        bad = [k for k in range(skip, bench.n) if got[k] != want[k]]
        if bad:
            mism.append(f"input {i}: {len(bad)} of {bench.n - skip} bits differ from the driver's model (first at bit {bad[0]})")
    swings, lev = {}, {}
    for o in cell.outputs:
        p, n = v(f"{o.lower()}_p"), v(f"{o.lower()}_n")
        d = [a - b for a, b in zip(p, n)]
        got = [1 if _interp(t, d, s) > 0 else 0 for s in samp]
        want = bench.expected[o]
        oskip = bench.first_defined_bit()
        bad = [k for k in range(oskip, bench.n) if got[k] != want[k]]
        if bad:
            mism.append(f"output {o}: {len(bad)} of {bench.n - oskip} bits differ from the Verilog model (first at bit {bad[0]}: got {got[bad[0]]}, model {want[bad[0]]})")
        for pol, y in (("P", p), ("N", n)):
            hi = [_interp(t, y, s) for k, s in enumerate(samp) if k >= oskip and (want[k] == (pol == "P"))]
            lo = [_interp(t, y, s) for k, s in enumerate(samp) if k >= oskip and (want[k] != (pol == "P"))]
            if hi and lo:
                swings[f"{o}_{pol}"] = min(hi) - max(lo)
                lev[f"{o}_{pol}"] = (min(hi), max(lo))
    res["mismatches"] = mism
    res["swing"] = swings
    res["levels"] = lev
    res["swing_min"] = min(swings.values()) if swings else None
    # delay: each DUT output crossing vs the latest DUT input crossing before it
    tmin = skip * T
    inx = []
    for i in cell.inputs:
        d = [a - b for a, b in zip(v(f"{i.lower()}_p"), v(f"{i.lower()}_n"))]
        inx += [(x, i, e) for x, e in _crossings(t, d, tmin)]
    inx.sort()
    delays = {"rise": [], "fall": []}
    for o in cell.outputs:
        d = [a - b for a, b in zip(v(f"{o.lower()}_p"), v(f"{o.lower()}_n"))]
        for x, e in _crossings(t, d, tmin):
            prev = [c for c in inx if c[0] <= x and x - c[0] < T]
            if prev:
                delays["rise" if e else "fall"].append(x - prev[-1][0])
    alld = delays["rise"] + delays["fall"]
    res["delay_ps"] = {
        "mean": 1e12 * sum(alld) / len(alld) if alld else None,
        "max": 1e12 * max(alld) if alld else None,
        "rise": 1e12 * sum(delays["rise"]) / len(delays["rise"]) if delays["rise"] else None,
        "fall": 1e12 * sum(delays["fall"]) / len(delays["fall"]) if delays["fall"] else None,
        "n": len(alld)}
    # DUT supply current (average over whole bits after the first)
    i_dut = w["i(vvcc_dut)"]
    ks = [k for k in range(len(t)) if t[k] >= tmin]
    area = sum((t[k] - t[k - 1]) * (i_dut[k] + i_dut[k - 1]) / 2 for k in ks[1:])
    res["supply_current_mA"] = -1e3 * area / (t[ks[-1]] - t[ks[0]])
    # VCE of every HBT
    lo_lim, hi_lim = cell.vce_limits
    # VCE min counts only while the HBT conducts (Ic above ion): an off HBT
    # (the idle branch of a pair, its emitter node floating up) may show a low
    # VCE without being saturated. VCE max counts always.
    ion = _si(cell.sim.get("ic_on", 0.1 * _si(cell.spec.get("tail_current", 0.5e-3))))
    vce, vce_all = {}, {}
    for name, cn, en in bench.hbt_probes:
        yc = [0.0] * len(t) if cn == "0" else v(cn)
        ye = [0.0] * len(t) if en == "0" else v(en)
        ic = w.get(Bench.ic_vec(name))
        vals = [yc[k] - ye[k] for k in ks]
        on = [yc[k] - ye[k] for k in ks if ic is None or ic[k] > ion]
        vce[name.lower()] = (min(on) if on else max(vals), max(vals))
        vce_all[name.lower()] = (min(vals), max(vals))
    res["vce"] = vce
    res["vce_any_state"] = vce_all
    res["ic_on_A"] = ion
    res["vce_min"] = min(a for a, _ in vce.values())
    res["vce_max"] = max(b for _, b in vce.values())
    # limits apply to the cell under test; driver and load HBTs are reported
    res["vce_dut_min"] = min(a for n, (a, _) in vce.items() if n.startswith("xdut."))
    res["vce_dut_max"] = max(b for n, (_, b) in vce.items() if n.startswith("xdut."))
    res["vce_violations"] = [f"{n} ({bench.hbt_nets.get(n, '')}): VCE {a:.3f}..{b:.3f} V" for n, (a, b) in vce.items()
                             if n.startswith("xdut.") and (a < lo_lim or b > hi_lim)]
    lo_s, hi_s = cell.swing_limits
    res["swing_violations"] = [f"{k}: swing {s * 1e3:.0f} mV outside {lo_s * 1e3:.0f}..{hi_s * 1e3:.0f} mV"
                               for k, s in swings.items() if not lo_s <= s <= hi_s]
    res["ok"] = not (mism or res["vce_violations"] or res["swing_violations"])
    return res


# --------------------------------------------------------------------------- driver

def new_run_dir(cell_name, base=None):
    base = Path(base or BUILD_DIR / "sim") / cell_name
    base.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix=time.strftime("%Y%m%d-%H%M%S-"), dir=base))
    link = base / "latest"
    try:
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(d.name)
    except OSError:
        pass
    return d


def prepare_netlists(cell, kind="extracted", work=None, gds=None):
    """ngspice subcircuits of the cell and of its driver/load cells:
    returns ({name: (text, hbts)}, info about the cell's own netlist)."""
    work = Path(work) if work else new_run_dir(cell.name)
    netlists, info = {}, {}
    names = {cell.name}
    for pin in cell.inputs + cell.outputs:
        ps = cell.pin_spec(pin)
        names.update(x for x in (ps.get("driver"), ps.get("load")) if x and x != "cap")
    for n in sorted(names):
        cl = cell if n == cell.name else Cell(n, cell.dir.parent / n)
        text, hbts, ninfo = cell_netlist(cl, kind, work, gds if n == cell.name else None)
        netlists[n] = (text, hbts)
        if n == cell.name:
            info.update(ninfo)
    return netlists, info


def simulate(cell, corners, kind="extracted", run_dir=None, gds=None, netlist_filter=None,
             seed=None, bits=None, jobs=None, netlists=None):
    """Netlist the cell (and its driver/load cells), run every corner; returns a result dict.
    netlists: from prepare_netlists (else made here). netlist_filter(text, cell) -> text
    may damage the cell's own netlist (tests)."""
    run_dir = Path(run_dir) if run_dir else new_run_dir(cell.name)
    run_dir.mkdir(parents=True, exist_ok=True)
    info = {"cell": cell.name, "netlist": kind, "run_dir": str(run_dir), "corners": {}}
    if netlists is None:
        netlists, ninfo = prepare_netlists(cell, kind, run_dir, gds)
        info.update(ninfo)
    netlists = dict(netlists)
    if netlist_filter:
        text, hbts = netlists[cell.name]
        netlists[cell.name] = (netlist_filter(text, cell), hbts)
    benches = [Bench(cell, c, run_dir / c, netlists, seed=seed, bits=bits) for c in corners]
    decks = [b.write(run_dir / c / "model") for b, c in zip(benches, corners)]
    jobs = jobs or max(1, cpus() // 2)

    def one(bd):
        b, deck = bd
        try:
            waves, dt, cpu = run_ngspice(deck)
        except SimError as e:
            return b.cname, {"ok": False, "sim_error": str(e)}
        r = measure(b, waves)
        r["sim_s"] = dt
        r["sim_analysis_s"] = cpu  # ngspice "Total analysis time" (wall, excludes start-up)
        return b.cname, r

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for name, r in ex.map(one, zip(benches, decks)):
            info["corners"][name] = r
    info["ok"] = all(r.get("ok") for r in info["corners"].values())
    (run_dir / "sim.json").write_text(json.dumps(info, indent=1))
    (run_dir / "sim.md").write_text(f"# Simulation: {cell.name}\n\n```\n{summary(info)}\n```\n\n"
                                    "Benches, netlists and waveforms: one folder per corner beside this file.\n")
    return info


def summary(info):
    lines = [f"{info['cell']} ({info['netlist']} netlist)"
             + (f", extraction {info['extract_s']:.1f} s" if "extract_s" in info else "")]
    for c, r in info["corners"].items():
        if "sim_error" in r:
            lines.append(f"  {c}: SIMULATION FAILED: {r['sim_error']}")
            continue
        d = r["delay_ps"]
        fmt = lambda x: "n/a" if x is None else f"{x:.2f}"
        lines.append(f"  {c} ({r['vcc']} V, {r['temp']} C): delay {fmt(d['mean'])} ps (rise {fmt(d['rise'])}, fall {fmt(d['fall'])}, max {fmt(d['max'])}), "
                     f"swing min {r['swing_min'] * 1e3:.0f} mV, current {r['supply_current_mA']:.3f} mA, "
                     f"VCE (cell) {r['vce_dut_min']:.3f}..{r['vce_dut_max']:.3f} V (bench {r['vce_min']:.3f}..{r['vce_max']:.3f}), sim {r['sim_s']:.1f} s"
                     + ("" if r["ok"] else "  FAIL"))
        for m in r["mismatches"] + r["swing_violations"] + r["vce_violations"]:
            lines.append(f"    {m}")
    return "\n".join(lines)


def add_arguments(p):
    p.add_argument("cell", help="cell name (cells/<name>/)")
    p.add_argument("--corner", action="append",
                   help=f"corner (repeatable): {', '.join(CORNERS)} or one the spec defines; default: the spec's corners")
    p.add_argument("--netlist", choices=("extracted", "schematic"), default="extracted",
                   help="simulate the kpex-extracted layout (default) or the hand CDL")
    p.add_argument("--cell-dir", help="folder holding the cell's spec.yaml, .cdl, .v (default cells/<name>)")
    p.add_argument("--gds", help="use this GDS instead of building the cell")
    p.add_argument("--seed", type=int, help="random input sequence seed (default: spec, 1)")
    p.add_argument("--bits", type=int, help="number of bits (default: spec, 24)")
    p.add_argument("--out", help="run folder base (default build/sim)")
    p.add_argument("--json", action="store_true", help="print the result as JSON")


def run(args):
    cell = Cell(args.cell, args.cell_dir)
    corners = args.corner or cell.spec_corners()
    for c in corners:
        cell.corner(c)
    run_dir = new_run_dir(cell.name, args.out)
    info = simulate(cell, corners, args.netlist, run_dir, gds=args.gds, seed=args.seed, bits=args.bits)
    print(json.dumps(info, indent=1) if args.json else summary(info))
    print(f"run folder: {run_dir}")
    return 0 if info["ok"] else 1


if __name__ == "__main__":
    from pair_audit.cli import main
    sys.exit(main(["sim", *sys.argv[1:]]))

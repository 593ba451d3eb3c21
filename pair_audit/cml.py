"""`pair-audit cml`: the CML checks on one cell (GDS + hand schematic + spec).

  CML.pair      every differential pair of the extracted netlist (two HBTs whose
                emitters share a net, bases on different nets) has equal Nx, we, le;
                equal layouts after translation (device layers plus Cont, Metal1,
                Via1 within pair_halo of the device box), "mirrored" when equal only
                after a mirror, else "unmatched"; equal collector loads (same device,
                same w/l).
  CML.bias      the bias net (VB) reaches only the bases of current sources (HBTs
                whose collector is a pair's common emitter, or an emitter follower's
                output) and the VB pin; it is not VCC or VSS ("bias on VDD/VCC") and
                no VB shape lies in a rail's band on the rail's layer.
  CML.headroom  every VCC-to-VSS path through the cell: the supply it needs at the
                slow corners (load IR drop at the spec's tail current, one VBE per
                series base-emitter level, VCE min per HBT, degeneration drop, tail
                VCE) against the cell's slow-corner supply, with the margin; then a
                DC operating point of the extracted netlist at typ, slow and slow at
                -40 C, every input state: 0.3 <= VCE <= 1.6 V for every HBT
                (CML.headroom.vce_max for over-voltage). If the analytic and the
                simulated verdict disagree, that is CML.headroom.consistency: a
                failure of the check itself.
  CML.tie       decks/cml.drc: a contacted p+ tap on VSS within tie_distance of every
                HBT.

The netlist walk runs on the layout netlist that the kit's LVS extracts (the .lvsdb,
read with klayout.db.LayoutVsSchematic); device and net names are the schematic's
where the kit's cross-reference pairs them. With --no-layout (hand-netlist cases) it
walks the given schematic and skips the layout parts (pair layout, rail bands, ties).
Limits: pair_audit/cml_limits.yaml.

spec.yaml fields read: tail_current (A); bias: {VB: value or {typ:, slow:, cold:,
nominal:}}; supply.VCC; swing or swing_single_ended.nominal; corners (the spec's
corner at -40 C or colder, any name, is the cold one; pair_audit.sim.CORNERS fill
the rest); sim.pins.<X>.level (VBE shifts of an input pin's level, default 0).

DC operating points: the kit LVS's extracted netlist (<cell>_extracted.cir, the
same extraction the walk uses) converted by pair_audit.sim.to_ngspice; one
ngspice run per corner, every static input state (one `op` per state), corners
in parallel. Parasitic capacitance does not matter at DC, so kpex is not run.
"""
import itertools
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import CELLS_DIR, DECKS_DIR
from .kit import InputError, klayout_exe, pdk_root

LIMITS_FILE = Path(__file__).with_name("cml_limits.yaml")
DECK = DECKS_DIR / "cml.drc"
RES_MODELS = ("rppd", "rsil", "rhigh", "r")
SUPPLY_NAMES = ("VCC", "VDD")
GROUND_NAMES = ("VSS", "GND")

RULE_TEXT = {
    "CML.pair": "A differential pair's HBTs have equal Nx, we, le and equal layouts after "
                "translation (device layers, Cont, Metal1, Via1 within the halo); its collector "
                "loads are the same device with the same w/l.",
    "CML.bias": "The bias net reaches only current-source bases and its pin; it is not a supply "
                "net and has no shape in a rail band on the rail's layer.",
    "CML.headroom": "Every VCC-VSS stack has supply margin at the slow corners, and every HBT has "
                    "VCE >= vce_min in a DC operating point at typ, slow and slow -40 C.",
    "CML.headroom.vce_max": "Every HBT has VCE <= vce_max (the model's limit) in a DC operating "
                            "point at every corner (over-voltage).",
    "CML.headroom.consistency": "The analytic headroom and the simulated operating point agree "
                                "(a disagreement is a failure of the check itself).",
    "CML.tie": "Every HBT has a contacted p+ substrate tie on VSS within tie_distance (decks/cml.drc).",
}
ALL_RULES = list(RULE_TEXT)


# ------------------------------------------------------------------------------- limits

def _num(v):
    from .sim import _si
    return _si(v)


def load_limits(path=LIMITS_FILE):
    import yaml
    lim = yaml.safe_load(Path(path).read_text())
    vbe = {}
    for corner, table in lim["vbe"].items():
        vbe[corner] = sorted((_num(k), float(v)) for k, v in table.items())
    lim["vbe"] = vbe
    return lim


def vbe_at(lim, corner, current):
    """VBE at a corner and collector current, log-interpolated in the limits' table."""
    table = lim["vbe"].get(corner)
    if not table:
        raise InputError(f"cml_limits.yaml has no VBE for corner {corner!r}")
    (i1, v1), (i2, v2) = table[0], table[-1]
    if current <= 0:
        return v2
    return v1 + (v2 - v1) * math.log(current / i1) / math.log(i2 / i1)


# ------------------------------------------------------------------------------- netlist model

@dataclass
class Dev:
    name: str                  # schematic name if known, else the layout name
    model: str                 # npn13G2, rppd, ptap1 ...
    nets: dict                 # terminal -> net key
    params: dict
    box: object = None         # klayout.db.DBox in um (layout devices only)
    lname: str = ""            # layout name ($n)

    @property
    def is_hbt(self):
        return self.model.lower().startswith("npn")

    @property
    def is_res(self):
        return self.model.lower() in RES_MODELS

    def ends(self):
        """The two current-carrying terminals' nets of a resistor."""
        return [self.nets[t] for t in ("A", "B")]

    def label(self):
        return self.name if not self.lname or self.lname == self.name else f"{self.name} (layout {self.lname})"


@dataclass
class Ckt:
    name: str
    devs: list
    labels: dict               # net key -> set of names (labels / schematic names)
    pins: set = field(default_factory=set)
    source: str = ""

    def nname(self, key):
        names = sorted(self.labels.get(key) or [])
        return ",".join(names) if names else str(key)

    def nets_named(self, names):
        up = {n.upper() for n in names}
        return [k for k, v in self.labels.items() if any(x.upper() in up for x in v)]


def ckt_from_cdl(path, name):
    """Hand schematic -> Ckt (sim.py's CDL parser)."""
    from .sim import _device, _subckt_block
    text = Path(path).read_text()
    hdr, body = _subckt_block(text, name)
    devs, labels = [], {}
    for s in body:
        t = s.split()
        if t[0].startswith("."):
            continue
        kind, dname, nets, p = _device(t)
        if kind.startswith("npn"):
            tn = dict(zip("CBES", nets))
        elif kind in ("rppd", "rsil", "rhigh", "ptap1", "ntap1", "r", "c"):
            tn = dict(zip(("A", "B", "S"), nets))
        else:
            tn = {str(i): n for i, n in enumerate(nets)}
        params = {k: v for k, v in p.items()}
        devs.append(Dev(dname, kind, tn, params))
        for n in nets:
            labels.setdefault(n, {n})
    pins = [p for p in hdr[2:] if "=" not in p]
    for p in pins:
        labels.setdefault(p, {p})
    return Ckt(name, devs, labels, set(pins), source=str(path))


def ckt_from_lvsdb(path, name):
    """Layout netlist of the kit's LVS (.lvsdb) -> Ckt, names from the cross-reference."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    nl = lvs.netlist()
    circ = nl.circuit_by_name(name) or next((c for c in nl.each_circuit() if c.name.upper() == name.upper()), None)
    if circ is None:
        if not any(True for c in nl.each_circuit() for _ in c.each_device()):
            # an empty layout netlist (a fill cell): nothing to walk
            return Ckt(name, [], {}, set(), source=str(path)), lvs
        raise InputError(f"{path}: no circuit {name} in the layout netlist")
    xref = lvs.xref()
    il = lvs.internal_layout()
    labels = {}

    def key(net):
        return None if net is None else net.expanded_name()

    for net in circ.each_net():
        k = key(net)
        names = set()
        if net.name and not net.name.startswith("$"):
            names.update(x for x in re.split(r"[,;]", net.name) if x)
        if xref is not None and not names:
            other = xref.other_net_for(net)
            if other is not None and other.name:
                names.add(other.name)
        labels[k] = names or {k}
    pins = set()
    for p in circ.each_pin():
        net = circ.net_for_pin(p.id())
        if net is not None:
            pins.add(key(net))
    devs = []
    for d in circ.each_device():
        dc = d.device_class()
        nets = {}
        main = 0
        for td in dc.terminal_definitions():
            n = key(d.net_for_terminal(td.id()))
            tn = td.name
            if not dc.name.lower().startswith("npn"):
                # rppd_1 / rppd_2 / rppd_sub, ptap1 ... -> A, B, S
                if "sub" in tn.lower():
                    tn = "S"
                elif main < 2:
                    tn = "AB"[main]
                    main += 1
            nets[tn] = n
        params = {pd.name: d.parameter(pd.name) for pd in dc.parameter_definitions()}
        box = None
        da = d.device_abstract
        if da is not None:
            b = il.cell(da.cell_index()).dbbox()
            box = d.trans * b
        sname = None
        if xref is not None:
            od = xref.other_device_for(d)
            if od is not None:
                sname = od.expanded_name()
                # the kit's reader strips the element letter: put it back
                from .lvs import _PREFIX
                for rx, letter in _PREFIX:
                    if rx.search(dc.name) and not sname.upper().startswith(letter):
                        sname = letter + sname
                        break
        lname = d.expanded_name()
        dv = Dev(sname or lname, dc.name, nets, params, box, lname)
        dv._matched = sname is not None
        devs.append(dv)
    _name_unmatched(lvs, name, devs, labels)
    return Ckt(name, devs, labels, pins, source=str(path)), lvs


def _name_unmatched(lvs, name, devs, labels):
    """Devices the kit's cross-reference left unpaired (a damaged layout) get the
    name of the schematic device of the same class whose terminal nets carry the
    same names on most terminals (at least two)."""
    from .lvs import _PREFIX
    ref = lvs.reference
    if ref is None:
        return
    rc = ref.circuit_by_name(name) or next((c for c in ref.each_circuit() if c.name.upper() == name.upper()), None)
    if rc is None:
        return
    taken = {d.name for d in devs if d._matched}
    for d in devs:
        if d._matched:
            continue
        best = None
        for sd in rc.each_device():
            dc = sd.device_class()
            if dc.name.upper() != d.model.upper():
                continue
            sn = sd.expanded_name()
            for rx, letter in _PREFIX:
                if rx.search(dc.name) and not sn.upper().startswith(letter):
                    sn = letter + sn
                    break
            if sn in taken:
                continue
            score = 0
            for td in dc.terminal_definitions():
                tn = td.name
                if not d.is_hbt:
                    tn = "S" if "sub" in tn.lower() else None
                net = sd.net_for_terminal(td.id())
                ln = d.nets.get(tn) if tn else None
                if net is not None and ln is not None and net.name and net.name.upper() in {x.upper() for x in labels.get(ln, ())}:
                    score += 1
            if score >= 2 and (best is None or score > best[0]):
                best = (score, sn)
        if best:
            d.name = best[1]
            taken.add(best[1])


# ------------------------------------------------------------------------------- topology

@dataclass
class Pair:
    a: Dev
    b: Dev
    emitter: str


@dataclass
class Topo:
    ckt: Ckt
    vcc: list
    vss: list
    hbts: list
    pairs: list
    tails: list            # HBTs whose collector is a pair's common emitter
    efs: list              # emitter followers (collector on VCC, not in a pair)
    ef_sources: list       # HBTs whose collector is an emitter follower's emitter
    loads: dict            # HBT name -> [resistors on its collector]
    res: list


def topology(ckt, spec=None):
    vcc = ckt.nets_named(SUPPLY_NAMES)
    vss = ckt.nets_named(GROUND_NAMES)
    rails = set(vcc) | set(vss)
    hbts = [d for d in ckt.devs if d.is_hbt]
    res = [d for d in ckt.devs if d.is_res]
    by_e = {}
    for q in hbts:
        by_e.setdefault(q.nets.get("E"), []).append(q)
    pairs = []
    for e, group in by_e.items():
        if e is None or e in rails:
            continue
        for a, b in itertools.combinations(group, 2):
            if a.nets.get("B") != b.nets.get("B"):
                pairs.append(Pair(a, b, e))
    in_pair = {id(p.a) for p in pairs} | {id(p.b) for p in pairs}
    ce = {p.emitter for p in pairs}
    tails = [q for q in hbts if q.nets.get("C") in ce and id(q) not in in_pair]
    efs = [q for q in hbts if q.nets.get("C") in vcc and id(q) not in in_pair]
    ef_out = {q.nets.get("E") for q in efs}
    ef_sources = [q for q in hbts if q.nets.get("C") in ef_out and id(q) not in in_pair]
    loads = {}
    for p in pairs:
        for q in (p.a, p.b):
            c = q.nets.get("C")
            if c in ce:
                continue   # collector feeds the pair above: no load
            loads[q.name] = [r for r in res if c in r.ends()]
    return Topo(ckt, vcc, vss, hbts, pairs, tails, efs, ef_sources, loads, res)


# ------------------------------------------------------------------------------- findings

@dataclass
class Item:
    rule: str
    text: str
    where: list = field(default_factory=list)    # [(x1, y1, x2, y2)] in um
    names: list = field(default_factory=list)    # devices / nets named


def _close(a, b, rel=1e-6):
    try:
        a, b = _num(a), _num(b)
    except Exception:
        return str(a) == str(b)
    return abs(a - b) <= rel * max(abs(a), abs(b), 1e-30)


def _boxes(region, dbu, limit=5):
    out = []
    for p in region.each():
        b = p.bbox()
        out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
        if len(out) >= limit:
            break
    return out


def _dbox(b):
    return (b.left, b.bottom, b.right, b.top)


# ------------------------------------------------------------------------------- CML.pair

class LayoutData:
    """Flat, merged regions of a GDS's top cell, per (layer, datatype)."""

    def __init__(self, gds, cell):
        import klayout.db as kdb
        self.ly = kdb.Layout()
        self.ly.read(str(gds))
        self.top = self.ly.cell(cell)
        if self.top is None:
            raise InputError(f"{gds} has no cell {cell}")
        self.dbu = self.ly.dbu
        self._r = {}

    def region(self, l, d):
        import klayout.db as kdb
        if (l, d) not in self._r:
            li = self.ly.find_layer(l, d)
            r = kdb.Region() if li is None else kdb.Region(self.top.begin_shapes_rec(li))
            self._r[(l, d)] = r.merged()
        return self._r[(l, d)]


def _clip(ld, layers, dbox, halo):
    import klayout.db as kdb
    b = kdb.DBox(dbox.left - halo, dbox.bottom - halo, dbox.right + halo, dbox.top + halo).to_itype(ld.dbu)
    win = kdb.Region(b)
    out = {}
    for name, l, d in layers:
        out[name] = (ld.region(l, d) & win).moved(-b.left, -b.bottom)
    return out, b


MIRRORS = (("about a vertical axis (x mirrored)", "M90", (1, 0)),
           ("about a horizontal axis (y mirrored)", "M0", (0, 1)),
           ("by 180 degrees (x and y mirrored)", "R180", (1, 1)))


def compare_layouts(ld, lim, da, db):
    """'equal', 'mirrored' or 'unmatched', difference boxes (um, db's side) and why.

    1. The window (device box + pair_halo; device layers, Cont, Metal1, Via1,
       Metal2) of db equals da's after translation: equal.
    2. It equals da's only after a mirror: mirrored (the device drawn mirrored with
       its surroundings).
    3. The device core (device layers, Cont, Via1 inside the device box) differs
       after translation but equals after a mirror: mirrored (a mirrored emitter
       or its contact on the other side), whatever the surroundings do.
    4. Otherwise: unmatched."""
    import klayout.db as kdb
    layers = [tuple(x) for x in lim["pair_layers"]]
    core_layers = [x for x in layers if x[0] not in ("Metal1", "Metal2")]
    ra, ba = _clip(ld, layers, da.box, lim["pair_halo"])
    rb, bb = _clip(ld, layers, db.box, lim["pair_halo"])
    W, H = bb.width(), bb.height()
    if (ba.width(), ba.height()) != (W, H):
        return "unmatched", [_dbox(bb.to_dtype(ld.dbu))], "device outlines differ in size"

    def xor(a, b, tr):
        return {n: a[n] ^ b[n].transformed(tr) for n in a if not (a[n] ^ b[n].transformed(tr)).is_empty()}

    def trans(kind, w, h):
        code = {"M90": kdb.Trans.M90, "M0": kdb.Trans.M0, "R180": kdb.Trans.R180}[kind]
        return kdb.Trans(code, w, h)

    d0 = xor(ra, rb, kdb.Trans())
    if not d0:
        return "equal", [], ""
    where = []
    for name, x in d0.items():
        where += _boxes(x.moved(bb.left, bb.bottom), ld.dbu, 3)
    for label, kind, (mx, my) in MIRRORS:
        if not xor(ra, rb, trans(kind, mx * W, my * H)):
            return "mirrored", where[:6], (f"equal only after a mirror {label}, with its surroundings; "
                                           f"differs on {', '.join(sorted(d0))}")
    ca, cba = _clip(ld, core_layers, da.box, 0.0)
    cb, cbb = _clip(ld, core_layers, db.box, 0.0)
    cw, chh = cbb.width(), cbb.height()
    c0 = xor(ca, cb, kdb.Trans())
    if c0:
        for label, kind, (mx, my) in MIRRORS:
            if not xor(ca, cb, trans(kind, mx * cw, my * chh)):
                return "mirrored", where[:6], (f"the device itself (device layers, Cont, Via1) equals only after "
                                               f"a mirror {label}: differs on {', '.join(sorted(c0))}")
        return "unmatched", where[:6], f"the device itself differs on {', '.join(sorted(c0))}"
    return "unmatched", where[:6], (f"the device is equal, its surroundings within {lim['pair_halo']} um "
                                    f"differ on {', '.join(sorted(d0))}")


def check_pair(topo, ld, lim):
    items, info = [], []
    for p in topo.pairs:
        a, b = p.a, p.b
        tag = f"pair {a.name}/{b.name} (common emitter {topo.ckt.nname(p.emitter)})"
        where = [_dbox(x.box) for x in (a, b) if x.box is not None]
        ok = True
        for prm in ("Nx", "we", "le"):
            va = _param(a, prm)
            vb = _param(b, prm)
            if not _close(va, vb):
                items.append(Item("CML.pair", f"{tag}: {prm} differs: {a.name} {prm}={_fmt(va)}, {b.name} {prm}={_fmt(vb)}",
                                  where, [a.name, b.name]))
                ok = False
        if a.model != b.model:
            items.append(Item("CML.pair", f"{tag}: different devices {a.model} / {b.model}", where, [a.name, b.name]))
            ok = False
        la, lb = topo.loads.get(a.name), topo.loads.get(b.name)
        if la is not None and lb is not None:
            sa = sorted(_rsig(r) for r in la)
            sb = sorted(_rsig(r) for r in lb)
            if sa != sb:
                def desc(q, ls):
                    return f"{q.name}: " + (", ".join(f"{r.name} {r.model} w={_fmt(_param(r, 'w'))} l={_fmt(_param(r, 'l'))}" for r in ls) or "no load")
                rw = [_dbox(r.box) for r in la + lb if r.box is not None]
                items.append(Item("CML.pair", f"{tag}: collector loads differ ({desc(a, la)}; {desc(b, lb)})",
                                  rw or where, [a.name, b.name] + [r.name for r in la + lb]))
                ok = False
        lay = "not compared (no layout)"
        if ld is not None and a.box is not None and b.box is not None:
            verdict, w, why = compare_layouts(ld, lim, a, b)
            lay = verdict
            if verdict != "equal":
                items.append(Item("CML.pair", f"{tag}: {b.name} layout {verdict} against {a.name}: {why}",
                                  w or where, [a.name, b.name]))
                ok = False
        info.append(f"{tag}: Nx {_fmt(_param(a, 'Nx'))}/{_fmt(_param(b, 'Nx'))}, loads "
                    f"{', '.join(r.name for r in (la or [])) or '-'} / {', '.join(r.name for r in (lb or [])) or '-'}, "
                    f"layout {lay}: {'ok' if ok else 'FAIL'}")
    if not topo.pairs:
        info.append("no differential pair found")
    return items, info


def _param(d, name):
    for k, v in d.params.items():
        if k.lower() == name.lower():
            try:
                v = _num(v)
            except Exception:
                return v
            # the kit's lvsdb gives w/l/we/le in um; the CDL in m ("0.9u")
            if name.lower() in ("w", "l", "we", "le") and abs(v) < 1e-3:
                v *= 1e6
            return v
    return None


def _fmt(v):
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def _rsig(r):
    return (r.model.lower(), round(_param(r, "w") or 0, 4), round(_param(r, "l") or 0, 4))


# ------------------------------------------------------------------------------- CML.bias

def bias_name(spec):
    b = (spec or {}).get("bias") or {}
    if isinstance(b, dict) and b:
        return list(b)[0]
    from .draw import frame
    return frame().get("bias_net", "VB")


def metal_nets(gds, cell):
    """Our own small connectivity (Metal1..Metal5 through the vias, labels from the .text
    purposes) for rail-band geometry: {label: [(layer name, Region), ...]} and a map of
    label -> set of labels on the same net."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    metals = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67)]
    vias = [("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66)]
    M = {}
    for name, l in metals:
        M[name] = l2n.make_layer(ly.layer(l, 0), name)
        t = l2n.make_text_layer(ly.layer(l, 25), name + "_t")
        l2n.connect(M[name])
        l2n.connect(M[name], t)
    for i, (name, l) in enumerate(vias):
        v = l2n.make_layer(ly.layer(l, 0), name)
        l2n.connect(v)
        l2n.connect(M[metals[i][0]], v)
        l2n.connect(v, M[metals[i + 1][0]])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    out = {}
    for net in circ.each_net():
        if not net.name:
            continue
        names = [x for x in re.split(r"[,;]", net.name) if x]
        shapes = [(name, l2n.shapes_of_net(net, M[name], True)) for name, _ in metals]
        for n in names:
            out[n.upper()] = {"names": set(names), "shapes": shapes}
    return out, ly.dbu


def check_bias(topo, spec, gds, cell, lim):
    items, info = [], []
    ckt = topo.ckt
    vb = bias_name(spec)
    keys = ckt.nets_named([vb])
    if not keys:
        items.append(Item("CML.bias", f"no bias net {vb} in the netlist", [], [vb]))
        return items, info
    rails = {k: "VCC" for k in topo.vcc}
    rails.update({k: "VSS" for k in topo.vss})
    sources = {id(q) for q in topo.tails + topo.ef_sources}
    for k in keys:
        names = ckt.labels.get(k, set())
        on_rail = rails.get(k)
        if on_rail or any(n.upper() in SUPPLY_NAMES + GROUND_NAMES for n in names):
            which = on_rail or next(n for n in names if n.upper() in SUPPLY_NAMES + GROUND_NAMES)
            title = "bias on VDD/VCC" if which.upper() in SUPPLY_NAMES else "bias on VSS"
            items.append(Item("CML.bias", f"{title}: net {vb} is the same net as {which} (net {ckt.nname(k)})",
                              [], [vb, which]))
            continue
        for d in ckt.devs:
            for t, n in d.nets.items():
                if n != k:
                    continue
                if d.is_hbt and t == "B" and id(d) in sources:
                    continue
                what = ("the base of {0}, which is not a current source (its collector is net {1})".format(d.name, ckt.nname(d.nets.get("C")))
                        if d.is_hbt and t == "B" else f"terminal {t} of {d.name} ({d.model})")
                items.append(Item("CML.bias", f"{vb} reaches {what}", [_dbox(d.box)] if d.box else [], [vb, d.name]))
        srcs = [q.name for q in topo.tails + topo.ef_sources if q.nets.get("B") == k]
        info.append(f"{vb} drives the bases of {', '.join(srcs) or 'nothing'}")
    if gds is not None:
        from .draw import frame
        fr = frame()
        nets, dbu = metal_nets(gds, cell)
        vbnet = nets.get(vb.upper())
        bands = []
        for y in fr["vss_rail"]["centres_y"]:
            w = max(fr["vss_rail"]["width"], fr.get("rail_band", 0))
            bands.append(("VSS", fr["vss_rail"]["layer"], y - w / 2, y + w / 2))
        w = max(fr["vcc_rail"]["width"], fr.get("rail_band", 0))
        y = fr["vcc_rail"]["centre_y"]
        bands.append(("VCC", fr["vcc_rail"]["layer"], y - w / 2, y + w / 2))
        if vbnet is None:
            info.append(f"no {vb} label on Metal1..Metal5: rail bands not checked")
        else:
            import klayout.db as kdb
            for rail, layer, y1, y2 in bands:
                for lname, reg in vbnet["shapes"]:
                    if lname != layer:
                        continue
                    big = 10 ** 7
                    band = kdb.Region(kdb.Box(-big, round(y1 / dbu), big, round(y2 / dbu)))
                    x = reg & band
                    if not x.is_empty():
                        items.append(Item("CML.bias", f"{vb} shares the {rail} rail: {vb} {layer} inside the {rail} rail band "
                                          f"(y {y1:.3f}..{y2:.3f} um on {layer})", _boxes(x, dbu), [vb, rail]))
            info.append(f"{vb} shapes checked against {len(bands)} rail bands")
    return items, info


# ------------------------------------------------------------------------------- CML.headroom

def spec_tail_current(spec):
    for k in ("tail_current", "itail", "i_tail", "tail"):
        if k in (spec or {}):
            v = spec[k]
            if isinstance(v, dict):
                v = v.get("typ", next(iter(v.values())))
            return _num(v)
    raise InputError("spec.yaml gives no tail_current")


def corner_table(spec):
    """Corners of the headroom check: typ, slow and cold (slow at -40 C). The spec's
    corners override pair_audit.sim.CORNERS; the spec's corner at -40 C or colder (any
    name, e.g. headroom_cold) is the cold one."""
    from .sim import CORNERS
    table = {k: dict(v) for k, v in CORNERS.items()}
    c = (spec or {}).get("corners")
    if isinstance(c, dict):
        for k, v in c.items():
            table[k] = {**table.get(k, {}), **(v or {})}
        cold = [k for k, v in c.items() if v and float(v.get("temp", 25)) <= -40]
        if cold:
            table["cold"] = table[cold[0]]
    for k, v in table.items():
        v.setdefault("name", k)
        if "vcc" not in v:
            sup = ((spec or {}).get("supply") or {}).get("VCC")
            if isinstance(sup, dict):
                v["vcc"] = _num(sup.get("slow" if k in ("slow", "cold") else "nominal", sup.get("nominal")))
            elif sup is not None:
                v["vcc"] = _num(sup)
    return table


def spec_swing(spec):
    s = (spec or {}).get("swing")
    if s is None:
        s = (spec or {}).get("swing_single_ended")
    if isinstance(s, dict):
        s = s.get("nominal", s.get("typ"))
    return _num(s if s is not None else 0.3)


def _pin_level(spec, net_name):
    pins = ((spec or {}).get("sim") or {}).get("pins") or {}
    m = re.fullmatch(r"(.+)_[PN]", net_name, re.I)
    if not m:
        return None
    p = pins.get(m.group(1)) or pins.get(m.group(1).upper()) or {}
    return int(p.get("level", 0))


class Levels:
    """Worst-case DC node voltages of a CML cell, as linear forms a*VCC + b (a in {0, 1}).

    Inputs: a signal pin at level L is high at VCC - L*VBE, low at high - swing.
    An emitter follower's emitter is its base minus VBE; a pair's common emitter is
    its higher base minus VBE; a loaded collector is VCC (off) or VCC - I*R (on); a
    current source's emitter is I*Rdeg above VSS; VB is the spec's value."""

    def __init__(self, topo, spec, vbe, itail, swing, vb_value):
        self.t, self.spec, self.vbe, self.i, self.swing, self.vb = topo, spec, vbe, itail, swing, vb_value
        self.memo = {}

    def net_high(self, k, depth=0):
        """(a, b) of the highest static voltage of net k, or None if unknown."""
        t = self.t
        if k in t.vcc:
            return (1, 0.0)
        if k in t.vss:
            return (0, 0.0)
        if depth > 20:
            return None
        if k in self.memo:
            return self.memo[k]
        self.memo[k] = None
        r = None
        name = t.ckt.nname(k)
        if k in t.ckt.nets_named([bias_name(self.spec)]):
            r = (0, self.vb)
        else:
            lvl = None
            for n in t.ckt.labels.get(k, ()):
                lvl = _pin_level(self.spec, n)
                if lvl is not None:
                    break
            ef = next((q for q in t.efs if q.nets.get("E") == k), None)
            pair = next((p for p in t.pairs if p.emitter == k), None)
            if ef is not None:
                hb = self.net_high(ef.nets["B"], depth + 1)
                r = None if hb is None else (hb[0], hb[1] - self.vbe)
            elif pair is not None:
                ha = self.net_high(pair.a.nets["B"], depth + 1)
                hb = self.net_high(pair.b.nets["B"], depth + 1)
                if ha and hb and ha[0] == hb[0]:
                    r = (ha[0], max(ha[1], hb[1]) - self.vbe)
            elif lvl is not None and k in t.ckt.pins:
                r = (1, -lvl * self.vbe)
            elif any(k in [r_.nets.get("A"), r_.nets.get("B")] for r_ in t.res) and self._loaded(k):
                r = (1, 0.0)
        self.memo[k] = r
        return r

    def _loaded(self, k):
        return any(k in r.ends() and (set(r.ends()) & set(self.t.vcc)) for r in self.t.res)

    def collector_low(self, q):
        """Lowest static collector voltage of a pair HBT that conducts: (a, b)."""
        t = self.t
        c = q.nets.get("C")
        loads = t.loads.get(q.name)
        if loads:
            rl = min(_res_ohm(r) for r in loads)
            return (1, -self.i * rl)
        pair = next((p for p in t.pairs if p.emitter == c), None)
        if pair is not None:
            # upper pair conducting: its common emitter follows its higher base; in a
            # static state of differential inputs one base is high
            return self.net_high(c)
        return self.net_high(c)

    def emitter_of_source(self, q):
        e = q.nets.get("E")
        if e in self.t.vss:
            return (0, 0.0)
        if q.nets.get("B") in self.t.ckt.nets_named([bias_name(self.spec)]):
            # a current source on VB: its emitter sits one VBE below VB (the
            # degeneration drop is VB - VBE, which sets the current)
            return (0, self.vb - self.vbe)
        degs = [r for r in self.t.res if e in r.ends() and set(r.ends()) & set(self.t.vss)]
        if degs:
            return (0, self.i * min(_res_ohm(r) for r in degs))
        return None


def _res_ohm(r):
    """Nominal resistance of a resistor device (DESIGN.md 2: rppd 260 l/w + 70/w ohm)."""
    if r.model.lower() == "r":
        return _num(r.params.get("value"))
    w, l = _param(r, "w"), _param(r, "l")
    m = r.model.lower()
    if m == "rppd":
        return 260.0 * l / w + 70.0 / w
    if m == "rsil":
        return 7.0 * l / w
    if m == "rhigh":
        return 1360.0 * l / w
    raise InputError(f"resistor {r.name}: model {r.model} has no resistance formula")


def predict_vce(topo, spec, lim, corner, vcc):
    """Predicted worst (lowest, highest) static VCE per HBT at a corner and supply.
    Returns {hbt name: (vce_min, vce_max, role, a)} where a = d(vce_min)/d(VCC)."""
    itail = spec_tail_current(spec)
    vbe = vbe_at(lim, corner, itail)
    swing = spec_swing(spec)
    vbv = _bias_value(spec, corner)
    L = Levels(topo, spec, vbe, itail, swing, vbv)
    out = {}

    def ev(f):
        return None if f is None else f[0] * vcc + f[1]

    pair_of = {}
    for p in topo.pairs:
        pair_of[p.a.name] = p
        pair_of[p.b.name] = p
    for q in topo.hbts:
        if q.name in pair_of:
            p = pair_of[q.name]
            e = L.net_high(p.emitter)
            cl = L.collector_low(q)
            chi = L.net_high(q.nets["C"])
            bq = L.net_high(q.nets["B"])
            if e is None or cl is None:
                continue
            # on: its base high -> emitter at its own base - VBE (the common emitter
            # follows the higher base; with differential inputs that is this base)
            eo = (bq[0], bq[1] - vbe) if bq else e
            vmin = ev(cl) - ev(eo)
            # off (or on with its collector high): collector high, emitter held by the
            # pair's higher base
            vmax = (ev(chi) if chi else ev(cl)) - ev(e)
            out[q.name] = (vmin, vmax, "pair", cl[0] - eo[0])
        elif q in topo.tails or q in topo.ef_sources:
            c = q.nets["C"]
            if q in topo.tails:
                p = next(p for p in topo.pairs if p.emitter == c)
                ba = L.net_high(p.a.nets["B"])
                bb = L.net_high(p.b.nets["B"])
                if not ba or not bb:
                    continue
                chi = (ba[0], max(ba[1], bb[1]) - vbe)
                clo = chi  # static differential inputs: one base is always high
            else:
                ef = next(x for x in topo.efs if x.nets.get("E") == c)
                bh = L.net_high(ef.nets["B"])
                if not bh:
                    continue
                chi = (bh[0], bh[1] - vbe)
                clo = (bh[0], bh[1] - vbe - (swing if ef.nets["B"] in topo.ckt.pins or L._loaded(ef.nets["B"]) else 0))
            e = L.emitter_of_source(q)
            if e is None:
                continue
            out[q.name] = (ev(clo) - ev(e), ev(chi) - ev(e), "tail" if q in topo.tails else "follower source", clo[0] - e[0])
        elif q in topo.efs:
            bh = L.net_high(q.nets["B"])
            if not bh:
                continue
            vmax = vcc - (ev(bh) - vbe - (swing if bh[0] else 0))
            out[q.name] = (vcc - (ev(bh) - vbe), vmax, "follower", 1 - bh[0])
    return out


def _bias_value(spec, corner):
    b = (spec or {}).get("bias") or {}
    if not b:
        raise InputError("spec.yaml gives no bias voltage (bias: {VB: ...})")
    v = list(b.values())[0]
    if isinstance(v, dict):
        for k in (corner, "slow" if corner == "cold" else None, "nominal", "typ"):
            if k and k in v:
                v = v[k]
                break
        else:
            raise InputError(f"spec.yaml bias has no value for corner {corner}")
    return _num(v)


def stacks(topo):
    """Every simple VCC -> VSS path through resistors and HBT collector-emitter."""
    edges = {}
    for d in topo.ckt.devs:
        if d.is_res:
            a, b = d.ends()
            edges.setdefault(a, []).append((d, b))
            edges.setdefault(b, []).append((d, a))
        elif d.is_hbt:
            edges.setdefault(d.nets["C"], []).append((d, d.nets["E"]))
    out = []
    vss = set(topo.vss)
    for start in topo.vcc:
        stack = [(start, [])]

        def dfs(n, path, seen):
            if n in vss:
                out.append(list(path))
                return
            if len(path) > 12:
                return
            for d, m in edges.get(n, []):
                if m in seen or (m in topo.vcc):
                    continue
                path.append((d, n, m))
                dfs(m, path, seen | {m})
                path.pop()
        dfs(start, [], {start})
    return out


def analytic_headroom(topo, spec, lim, supply_by_corner):
    """Per stack (VCC -> VSS path): the supply it needs and the margin at the worst
    slow corner; plus the per-corner VCE predictions of every HBT.

    Along a stack the node voltages are linear in VCC (Levels): above the tail they
    follow VCC (load drop, one VBE per base-emitter level), below it they are fixed
    by the degeneration drop. An HBT whose VCE follows VCC (the tail, a follower's
    source) needs VCC >= VCC_now + (vce_min - VCE_now); one whose VCE does not
    depend on VCC (a pair HBT between two levels) either has VCE >= vce_min at any
    supply or at none (need = infinity)."""
    preds = {c: predict_vce(topo, spec, lim, c, supply_by_corner[c]) for c in supply_by_corner}
    itail = spec_tail_current(spec)
    vmin = lim["vce_min"]
    rows = []
    emitters = {}
    for c in supply_by_corner:
        L = Levels(topo, spec, vbe_at(lim, c, itail), itail, spec_swing(spec), _bias_value(spec, c))
        emitters[c] = {q.name: (L.emitter_of_source(q) or (0, None))[1] for q in topo.tails + topo.ef_sources}
    for path in stacks(topo):
        worst = None
        for c in lim["slow_corners"]:
            if c not in preds:
                continue
            vcc = supply_by_corner[c]
            pr = preds[c]
            parts, infinite, needs = [], [], []
            for d, n_in, n_out in path:
                if d.is_res:
                    drop = itail * _res_ohm(d)
                    role = "load" if n_in in topo.vcc else ("degeneration" if n_out in topo.vss else "resistor")
                    src = next((q for q in topo.tails + topo.ef_sources if q.nets.get("E") == n_in), None)
                    if role == "degeneration" and src is not None:
                        ev = emitters[c].get(src.name)
                        if ev is not None:
                            drop = ev
                    parts.append(f"{d.name} {role} {drop:.2f} V")
                    continue
                p = pr.get(d.name)
                if p is None:
                    parts.append(f"{d.name} VCE ? (role unknown)")
                    continue
                v, _, role, a = p
                parts.append(f"{d.name} {role} VCE {v:.2f} V")
                if a == 1:
                    needs.append(vcc + (vmin - v))
                elif v < vmin:
                    infinite.append(f"{d.name} ({role}) VCE {v:.2f} V at any supply")
            if infinite:
                need = float("inf")
            elif needs:
                need = max(needs)
            else:
                continue
            row = {"corner": c, "supply": vcc, "need": need, "margin": vcc - need, "parts": parts,
                   "stack": " -> ".join(d.name for d, _, _ in path), "infinite": infinite,
                   "devices": [d.name for d, _, _ in path]}
            if worst is None or row["margin"] < worst["margin"]:
                worst = row
        if worst:
            rows.append(worst)
    return rows, preds


def _supplies(spec, table, lim):
    sup = {}
    for c in lim["headroom_corners"]:
        if c not in table:
            continue
        sup[c] = float(table[c]["vcc"])
    return sup


def run_op(ng_text, ports, cname, spec, table, lim, corners, work, hbts_map):
    """DC operating points: every static input state, each corner. Returns
    {corner: {hbt: (vce_min, vce_max)}} and a list of errors."""
    from .sim import run_ngspice, SimError
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    from .sim import write_spiceinit
    write_spiceinit(work)
    (work / "cell.sp").write_text(ng_text)
    ins = sorted({m.group(1) for p in ports for m in [re.fullmatch(r"(.+)_P", p, re.I)] if m
                  and any(x.upper() == f"{m.group(1)}_N".upper() for x in ports)})
    outs_driven = set()
    itail = spec_tail_current(spec)
    swing = spec_swing(spec)
    vb = bias_name(spec)
    res, errors = {}, []
    # which differential pins are inputs: those that reach an HBT base only
    jobs = []
    for c in corners:
        cc = table[c]
        vcc = float(cc["vcc"])
        vbe = vbe_at(lim, c, itail)
        conn = []
        srcs = []
        for p in ports:
            pu = p.upper()
            if pu in SUPPLY_NAMES:
                conn.append("vcc")
            elif pu in GROUND_NAMES:
                conn.append("0")
            elif pu == vb.upper():
                conn.append("vbias")
            else:
                conn.append(p.lower())
        lines = [f"* pair-audit cml: DC operating points, corner {c}",
                 f".lib cornerHBT.lib {cc['hbt']}", f".lib cornerRES.lib {cc['res']}",
                 ".include cell.sp", f".temp {cc['temp']}",
                 f"Vvcc vcc 0 {vcc}", f"Vvbias vbias 0 {_bias_value(spec, c)}",
                 f"Xdut {' '.join(conn)} {cname}"]
        inputs = [i for i in ins if i in hbts_map["inputs"]]
        states = list(itertools.product((0, 1), repeat=len(inputs)))
        for i in inputs:
            lines.append(f"Vin_{i.lower()}_p {i.lower()}_p 0 0")
            lines.append(f"Vin_{i.lower()}_n {i.lower()}_n 0 0")
        probes = []
        for dev, cn, en, *_ in hbts_map["hbts"]:
            bn = hbts_map["base"].get(dev, "0")

            def node(n):
                if n == "0":
                    return "0"
                for p, x in zip(ports, conn):
                    if p.lower() == n.lower():
                        return x
                return f"xdut.{n}".lower()
            probes.append((dev, node(cn), node(en), node(bn)))
        ctl = [".control", "option numdgt=7"]
        for si, st in enumerate(states):
            for i, b in zip(inputs, st):
                lvl = _pin_level(spec, f"{i}_P") or 0
                hi = vcc - lvl * vbe
                lo = hi - swing
                ctl.append(f"alter vin_{i.lower()}_p dc={hi if b else lo}")
                ctl.append(f"alter vin_{i.lower()}_n dc={lo if b else hi}")
            ctl.append("op")
            for dev, cn, en, bn in probes:
                vc = f"v({cn})" if cn != "0" else "0"
                ve = f"v({en})" if en != "0" else "0"
                vb_ = f"v({bn})" if bn != "0" else "0"
                ctl.append(f"let vce_{si}_{dev.lower()} = {vc} - {ve}")
                ctl.append(f"let vbe_{si}_{dev.lower()} = {vb_} - {ve}")
                ctl.append(f"echo VCE {si} {dev} $&vce_{si}_{dev.lower()} $&vbe_{si}_{dev.lower()}")
        ctl += ["quit", ".endc", ".end", ""]
        deck = work / f"op_{c}.cir"
        deck.write_text("\n".join(lines + ctl))
        jobs.append((c, deck, len(states), vbe))

    def one(job):
        c, deck, nstates, vbe = job
        env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2")
        try:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                                  env=env, timeout=lim.get("op_timeout", 600))
            log = proc.stdout + proc.stderr
        except subprocess.TimeoutExpired:
            return c, None, f"DC operating point at {c} did not finish in {lim.get('op_timeout', 600)} s"
        (work / f"op_{c}.log").write_text("\n".join(l for l in log.splitlines() if "vmax" not in l.lower()))
        vals = {}
        for m in re.finditer(r"^VCE (\d+) (\S+) ([-+\d.eE]+) ([-+\d.eE]+)\s*$", log, re.M):
            vals.setdefault(m.group(2), []).append((float(m.group(3)), float(m.group(4))))
        if not vals or len(next(iter(vals.values()))) != nstates:
            return c, None, f"DC operating point at {c} failed (see op_{c}.log)"
        # VCE min over the states in which the HBT conducts (VBE within
        # conducting_vbe_drop of its nominal VBE); VCE max over all states
        on = vbe - lim["conducting_vbe_drop"]
        return c, {d: (min((x for x, b in v if b >= on), default=None), max(x for x, _ in v))
                   for d, v in vals.items()}, None

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(jobs) or 1) as ex:
        for c, r, err in ex.map(one, jobs):
            if err:
                errors.append(err)
            else:
                res[c] = r
    return res, errors


def check_headroom(topo, spec, lim, ng, work, do_sim=True):
    """ng: (ngspice subckt text, ports, cell name, hbt probes map) or None."""
    items, info = [], []
    table = corner_table(spec)
    sup = _supplies(spec, table, lim)
    rows, preds = analytic_headroom(topo, spec, lim, sup)
    vmin, vmax, band = lim["vce_min"], lim["vce_max"], lim["agreement_band"]
    for r in rows:
        need = "no supply is enough" if math.isinf(r["need"]) else f"{r['need']:.2f} V"
        line = (f"stack {r['stack']}: needs: {need} at {r['corner']}, supply {r['supply']:.2f} V, margin "
                + ("-inf" if math.isinf(r["need"]) else f"{r['margin']:+.2f} V") + f" ({'; '.join(r['parts'])})")
        info.append(line)
        if not (r["margin"] >= 0):
            why = (" because " + "; ".join(r["infinite"]) + " (its base is not shifted below the level above)") if r["infinite"] else ""
            items.append(Item("CML.headroom", f"no headroom: {line}{why}", [], r["devices"]))
    sim = None
    if ng is not None and do_sim:
        sim, errs = run_op(ng[0], ng[1], ng[2], spec, table, lim, [c for c in lim["headroom_corners"] if c in table], work, ng[3])
        for e in errs:
            items.append(Item("CML.headroom.consistency", e, [], []))
    if sim:
        name_map = ng[3]["names"]
        for c, vals in sim.items():
            pr = preds.get(c, {})
            s_low, s_high = [], []
            for dev, (lo, hi) in sorted(vals.items()):
                dn = name_map.get(dev, dev)
                where = f"at {c} ({table[c]['vcc']} V, {table[c]['temp']} C)"
                if lo is not None and lo < vmin:
                    s_low.append(dn)
                    items.append(Item("CML.headroom", f"{dn}: VCE {lo:.3f} V < {vmin} V {where}", [], [dn]))
                if hi > vmax:
                    s_high.append(dn)
                    items.append(Item("CML.headroom.vce_max", f"{dn}: VCE {hi:.3f} V > {vmax} V {where}: over-voltage",
                                      [], [dn]))
            # the two verdicts per corner: analytic (predicted worst VCE, a value within
            # agreement_band of a limit counts either way) against the simulation
            a_low = [d for d, p in pr.items() if p[0] < vmin - band]
            a_low_m = [d for d, p in pr.items() if p[0] < vmin + band]
            a_high = [d for d, p in pr.items() if p[1] > vmax + band]
            a_high_m = [d for d, p in pr.items() if p[1] > vmax - band]
            for what, a, am, sv, lim_v in (("VCE >= %s V" % vmin, a_low, a_low_m, s_low, vmin),
                                           ("VCE <= %s V" % vmax, a_high, a_high_m, s_high, vmax)):
                if (a and not sv) or (sv and not am):
                    items.append(Item("CML.headroom.consistency",
                                      f"at {c}: the analytic headroom says {what} fails for {', '.join(sorted(a)) or 'no HBT'}, "
                                      f"the DC operating point for {', '.join(sorted(sv)) or 'no HBT'}: the check disagrees with itself",
                                      [], sorted(set(a) | set(sv))))
            fmt = lambda v: "off" if v is None else f"{v:.2f}"
            info.append(f"DC op {c}: " + ", ".join(f"{name_map.get(d, d)} {fmt(lo)}..{hi:.2f}" for d, (lo, hi) in sorted(vals.items()))
                        + "; predicted " + ", ".join(f"{d} {v[0]:.2f}..{v[1]:.2f}" for d, v in sorted(pr.items())))
    elif ng is None:
        info.append("no DC operating point (no netlist to simulate)")
    return items, info, rows


# ------------------------------------------------------------------------------- CML.tie

def run_tie_deck(gds, cell, lim, out_dir):
    import klayout.rdb as rdb
    from .draw import frame
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    db = out_dir / "cml_tie.lyrdb"
    vss = frame().get("power_nets", {}).get("VSS", "VSS")
    cmd = [klayout_exe(), "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
           "-rd", f"report={db}", "-rd", f"tie_distance={lim['tie_distance']}", "-rd", f"vss={vss}"]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    if proc.returncode != 0 or not db.is_file():
        raise InputError(f"decks/cml.drc failed: {(proc.stdout + proc.stderr).strip().splitlines()[-1:]}")
    r = rdb.ReportDatabase("")
    r.load(str(db))
    got = {}
    for cat in r.each_category():
        boxes = []
        for it in r.each_item_per_category(cat.rdb_id()):
            for v in it.each_value():
                if v.is_polygon():
                    b = v.polygon().bbox()
                elif v.is_box():
                    b = v.box()
                else:
                    continue
                boxes.append((b.left, b.bottom, b.right, b.top))
        got[cat.name()] = boxes
    _keep_only(r, "CML.tie", db)
    return got, db


def _keep_only(r, name, path):
    """Rewrite the lyrdb with the violation category alone: the deck's informational
    outputs (HBT outlines, tie contacts found) are counted in the report's notes and
    must not show up in the marker browser as errors of a clean cell."""
    import klayout.rdb as rdb
    clean = rdb.ReportDatabase(r.description)
    clean.top_cell_name = r.top_cell_name
    clean.original_file = r.original_file
    cells = {}
    for cat in r.each_category():
        if cat.name() != name:
            continue
        new_cat = clean.create_category(name)
        new_cat.description = cat.description
        for it in r.each_item_per_category(cat.rdb_id()):
            if it.cell_id() not in cells:
                old = r.cell_by_id(it.cell_id())
                cells[it.cell_id()] = clean.create_cell(old.name(), old.variant)
            new = clean.create_item(cells[it.cell_id()].rdb_id(), new_cat.rdb_id())
            for v in it.each_value():
                new.add_value(v)
    clean.save(str(path))


def check_tie(topo, gds, cell, lim, out_dir):
    got, db = run_tie_deck(gds, cell, lim, out_dir)
    items = []
    for b in got.get("CML.tie", []):
        names = [q.name for q in topo.hbts if q.box is not None and _overlap(q.box, b)]
        items.append(Item("CML.tie", f"{', '.join(names) or 'an HBT'}: no contacted substrate tie (p+ tap on VSS) "
                                     f"within {lim['tie_distance']} um", [b], names))
    info = [f"{len(got.get('CML.tie.hbt', []))} HBT outline(s), {len(got.get('CML.tie.contacts', []))} tie contact(s)"]
    return items, info, db


def _overlap(dbox, b):
    return not (dbox.right < b[0] or dbox.left > b[2] or dbox.top < b[1] or dbox.bottom > b[3])


# ------------------------------------------------------------------------------- driver

def _ng_from_text(text, cname, ports, source, ckt, layout):
    """ngspice subcircuit of a netlist text (sim.to_ngspice) and a map of its HBT
    instances to the walk's device names; which differential pins are inputs."""
    from .sim import to_ngspice
    ng, hbts = to_ngspice(text, cname, ports, source)
    names = {}
    hq = [d for d in ckt.devs if d.is_hbt]
    for inst, cn, en, *_ in hbts:
        # XQ<n>_<name>: the element name of the source netlist
        m = re.match(r"XQ\d+_(.+)$", inst)
        src = m.group(1) if m else inst
        # the kit writes layout device $n as element Q$n; a hand netlist keeps its names
        clean = lambda x: re.sub(r"[^A-Za-z0-9_]", "", x)
        dev = next((d for d in hq if clean("Q" + d.lname if layout else d.name) == src), None)
        names[inst] = dev.name if dev else src
    base = {}
    for line in ng.splitlines():
        t = line.split()
        if t and t[0] in names:
            base[t[0]] = t[2]
    based = {n for d in hq for n in ckt.labels.get(d.nets.get("B"), ())}
    inputs = sorted({m.group(1) for p in ports for m in [re.fullmatch(r"(.+)_P", p, re.I)] if m and p in based})
    return ng, ports, cname, {"hbts": hbts, "names": names, "inputs": inputs, "base": base}


def audit(cell, gds, cdl, spec, out_dir, lim=None, do_sim=True, layout=True):
    """Run the four checks; return (sections data, items, infos)."""
    from .lvs import kit_lvs
    from .sim import cdl_ports
    lim = lim or load_limits()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    times = {}
    t0 = time.monotonic()
    ports = cdl_ports(Path(cdl).read_text(), cell)
    ld = None
    if layout:
        secs, lvsdb, verdict, tail = kit_lvs(gds, cell, cdl, out_dir / "lvs")
        times["kit LVS"] = secs
        if lvsdb is None:
            raise InputError(f"the kit's LVS wrote no lvsdb for {cell}: {' / '.join(tail)}")
        ckt, _ = ckt_from_lvsdb(lvsdb, cell)
        ld = LayoutData(gds, cell)
        ext = sorted((out_dir / "lvs").glob("*_extracted.cir"))
        net_text = ext[0].read_text() if ext else None
        net_src = ext[0].name if ext else None
    else:
        ckt = ckt_from_cdl(cdl, cell)
        net_text, net_src, verdict = Path(cdl).read_text(), Path(cdl).name, "not run"
    topo = topology(ckt, spec)
    results = {}
    if not topo.hbts:
        note = "no HBT in the cell: the CML checks do not apply"
        results = {r: ([], [note] if r == "CML.pair" else []) for r in ("CML.pair", "CML.bias", "CML.headroom", "CML.tie")}
        return {"topo": topo, "results": results, "times": {"total": time.monotonic() - t0},
                "lvs_verdict": verdict, "lim": lim}
    spec_tail_current(spec)
    t = time.monotonic()
    results["CML.pair"] = check_pair(topo, ld, lim)
    results["CML.bias"] = check_bias(topo, spec, gds if layout else None, cell, lim)
    times["pair+bias"] = time.monotonic() - t
    t = time.monotonic()
    bias_blocked = [i for i in results["CML.bias"][0] if i.text.startswith("bias on")]
    if bias_blocked:
        results["CML.headroom"] = ([], ["not checked: the bias net is a supply net (CML.bias); "
                                        "no operating point is meaningful"], [])
    else:
        ng, why = None, ""
        if net_text:
            try:
                ng = _ng_from_text(net_text, cell, ports, net_src, ckt, layout)
            except InputError as e:
                # a layout whose extracted netlist lacks a port (an open the kit's
                # LVS reports) cannot be simulated; the analytic part still runs
                why = f"DC operating point not run: {e}"
        results["CML.headroom"] = check_headroom(topo, spec, lim, ng, out_dir / "op", do_sim)
        if why:
            results["CML.headroom"][1].append(why)
    times["headroom"] = time.monotonic() - t
    t = time.monotonic()
    if layout:
        ti, tinfo, tdb = check_tie(topo, gds, cell, lim, out_dir)
        results["CML.tie"] = (ti, tinfo)
    else:
        results["CML.tie"] = ([], ["not checked: no layout"])
    times["tie deck"] = time.monotonic() - t
    times["total"] = time.monotonic() - t0
    return {"topo": topo, "results": results, "times": times, "lvs_verdict": verdict, "lim": lim}


def to_section(cell, res, out_dir):
    from .report import Finding, Marker, Section
    items = []
    notes = []
    for check, r in res["results"].items():
        items += r[0]
        notes += [f"{check}: {x}" for x in r[1]]
    topo = res["topo"]
    notes.insert(0, f"walk: {len(topo.hbts)} HBT(s), {len(topo.pairs)} pair(s) "
                    f"({', '.join(p.a.name + '/' + p.b.name for p in topo.pairs) or '-'}), tails "
                    f"{', '.join(q.name for q in topo.tails) or '-'}, followers {', '.join(q.name for q in topo.efs) or '-'}"
                    f"; kit LVS {res['lvs_verdict']}")
    notes.append("times (s): " + ", ".join(f"{k} {v:.1f}" for k, v in res["times"].items()))
    # items without geometry (headroom, bias shorts) are marked on the devices they name
    boxes = {d.name: _dbox(d.box) for d in topo.ckt.devs if d.box is not None}
    for i in items:
        if not i.where:
            i.where = [boxes[n] for n in i.names if n in boxes]
    findings = []
    for rule in ALL_RULES:
        its = [i for i in items if i.rule == rule]
        text = RULE_TEXT[rule]
        if its:
            text += " Found: " + " | ".join(i.text for i in its)
        markers = [Marker(*w) for i in its for w in i.where][:10]
        findings.append(Finding(rule=rule, layer=rule.split(".")[0] + "." + rule.split(".")[1], text=text,
                                set="cml", count=len(its), markers=markers, source="pair_audit/cml.py"
                                if rule != "CML.tie" else "decks/cml.drc",
                                extra={"items": [{"text": i.text, "names": i.names} for i in its]}))
    n = sum(f.count for f in findings)
    sec = Section(check="cml", title="CML checks (pair, bias, headroom, tie)",
                  source="pair_audit/cml.py + decks/cml.drc, limits pair_audit/cml_limits.yaml",
                  headline=f"{n} violation(s)" if n else "all CML checks pass",
                  summary={"violations": n, **{r: sum(1 for i in items if i.rule == r) for r in ALL_RULES}},
                  findings=findings, notes=notes, time_s=res["times"]["total"],
                  files={"tie lyrdb": "cml/cml_tie.lyrdb"} if (Path(out_dir) / "cml_tie.lyrdb").is_file() else {})
    if not topo.hbts:
        # nothing was checked: say so instead of "all CML checks pass"
        sec.status, sec.headline = "n/a", "not applicable: no HBT in the cell"
    return sec, items


def load_spec(path):
    import yaml
    p = Path(path)
    if not p.is_file():
        raise InputError(f"spec not found: {p}")
    try:
        s = yaml.safe_load(p.read_text()) or {}
    except yaml.YAMLError as e:
        raise InputError(f"{p}: does not parse: {str(e).splitlines()[0]}")
    if not isinstance(s, dict):
        raise InputError(f"{p}: not a mapping")
    return s


def merge_spec(base, over):
    out = dict(base)
    for k, v in (over or {}).items():
        if isinstance(v, dict) and isinstance(out.get(k), dict):
            out[k] = merge_spec(out[k], v)
        else:
            out[k] = v
    return out


def add_arguments(p):
    from .runs import add_input_arguments
    add_input_arguments(p, "cml", jobs_help="cells checked in parallel (each runs its corners in parallel too)")
    p.add_argument("--spec", help="spec.yaml (default for a project cell: cells/<cell>/spec.yaml)")
    p.add_argument("--spec-override", help="YAML merged over the spec (test cases)")
    p.add_argument("--no-layout", action="store_true",
                   help="walk the schematic only (hand-netlist cases; no GDS, give --cell and --schematic): "
                        "no pair layout, rail bands or ties")
    p.add_argument("--no-sim", action="store_true", help="skip the DC operating points")
    p.add_argument("--json", action="store_true", help="print the findings as JSON (and nothing else on stdout)")


def _spec_for(args, cell):
    path = Path(args.spec) if args.spec else CELLS_DIR / cell / "spec.yaml"
    if not args.spec and not path.is_file():
        raise InputError(f"cell {cell}: no spec (give --spec; a project cell has cells/<cell>/spec.yaml)")
    spec = load_spec(path)
    if args.spec_override:
        spec = merge_spec(spec, load_spec(args.spec_override))
    return spec


def _na_section(cell, why):
    from .report import Section
    return Section(check="cml", title="CML checks (pair, bias, headroom, tie)",
                   source="pair_audit/cml.py + decks/cml.drc", status="n/a",
                   headline=f"not applicable: {why}", notes=[f"not run: {why}"])


def _check_one(t, cdl, spec, run_dir, args):
    """-> (section, items, report path)."""
    from . import report
    from .fill import schematic_has_devices
    cdir = run_dir / t.key
    if not schematic_has_devices(cdl, t.cell):
        sec, items = _na_section(t.cell, "the schematic has no devices (see `pair-audit lvs`: connectivity "
                                         "check)"), []
    else:
        res = audit(t.cell, t.gds, cdl, spec, cdir / "cml", do_sim=not args.no_sim, layout=not args.no_layout)
        sec, items = to_section(t.cell, res, cdir / "cml")
    report.add_section(cdir, t.cell, t.gds, sec)
    return sec, items, cdir / "report.md"


def run(args):
    from concurrent.futures import ThreadPoolExecutor
    from types import SimpleNamespace
    from . import report, runs
    from .lvs import check_environment, schematic_for
    check_environment()
    runs.check_jobs(args)
    if (args.spec or args.spec_override) and len(args.cell) > 1:
        raise InputError("--spec/--spec-override take one cell")
    if args.no_layout:
        if args.gds:
            raise InputError("--no-layout walks the schematic: give --cell and --schematic, no GDS")
        if not args.cell:
            raise InputError("--no-layout needs --cell C (the .SUBCKT to walk)")
        targets = [SimpleNamespace(cell=c, gds=None, key=report.safe_name(c), origin="schematic")
                   for c in args.cell]
        errors = []
    else:
        targets, errors = runs.resolve(args, "cml", one_top=True)
    jobs = []
    for t in targets:
        try:
            cdl = schematic_for(t.cell, args.schematic)
            jobs.append((t, cdl, _spec_for(args, t.cell)))
        except InputError as e:
            errors.append(str(e))
    for e in errors:
        print(f"pair-audit cml: error: {e}", file=sys.stderr)
    if not jobs:
        if errors:
            return 2
        print("pair-audit cml: no cells to check")
        return 0
    say = (lambda *a, **k: None) if args.json else print
    out_root = Path(args.out)
    run_dir = runs.open_run(out_root, "cml")
    say(f"pair-audit cml: {len(jobs)} cell(s) -> {run_dir}", flush=True)
    results = []
    with ThreadPoolExecutor(max(1, min(len(jobs), args.jobs // 2 or 1))) as ex:
        for (t, _, _), (sec, items, rep) in zip(jobs, ex.map(lambda j: _check_one(*j, run_dir, args), jobs)):
            results.append((t, sec, items, rep))
            say(f"{t.cell}: {sec.headline}", flush=True)
            for i in items:
                say(f"  {i.rule}: {i.text}")
            say(f"report: {rep}", flush=True)
    report.write_summary(run_dir, errors, title="pair-audit cml summary", show_file=len(set(args.gds)) > 1)
    runs.close_run(run_dir, out_root)
    if args.json:
        out = [{"cell": t.cell, "status": sec.resolved_status(), "items": [vars(i) for i in items],
                "notes": sec.notes, "report": str(rep)} for t, sec, items, rep in results]
        print(json.dumps(out[0] if len(out) == 1 else out, indent=1, default=str))
        return 2 if errors else (1 if any(r[2] for r in results) else 0)
    return runs.closing("cml", [sec.resolved_status() for _, sec, _, _ in results], errors, run_dir)


# ------------------------------------------------------------------------------- VBE measurement

def measure_vbe(corner, current, work=None):
    """VBE of npn13G2 (Nx=1, VCE ~1 V) at a corner of pair_audit.sim.CORNERS and a current."""
    from .sim import CORNERS
    c = CORNERS[corner]
    work = Path(work or tempfile.mkdtemp(prefix="vbe-"))
    work.mkdir(parents=True, exist_ok=True)
    from .sim import write_spiceinit
    write_spiceinit(work)
    deck = work / "vbe.cir"
    deck.write_text("\n".join([
        "* VBE", f".lib cornerHBT.lib {c['hbt']}", f".temp {c['temp']}",
        "Vc c 0 1.0", "Vb b 0 0", "XQ1 c b e 0 npn13G2 Nx=1", f"Ie e 0 {current}",
        ".control", "op", "print -v(e)", "quit", ".endc", ".end", ""]))
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, env=env, timeout=120)
    m = re.search(r"-v\(e\)\s*=\s*([-+\d.eE]+)", proc.stdout)
    if not m:
        raise RuntimeError(f"VBE measurement failed at {corner}: {proc.stdout[-300:]}{proc.stderr[-300:]}")
    return float(m.group(1))


if __name__ == "__main__":
    from .cli import main
    sys.exit(main(["cml", *sys.argv[1:]]))

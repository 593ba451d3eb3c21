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
Limits: pair_audit/checks/cml_limits.yaml.

spec.yaml fields read: tail_current (A); bias: {VB: value or {typ:, slow:, cold:,
nominal:}}; supply.VCC; swing or swing_single_ended.nominal; corners (the spec's
corner at -40 C or colder, any name, is the cold one; pair_audit.library.sim.CORNERS fill
the rest); sim.pins.<X>.level (VBE shifts of an input pin's level, default 0).

DC operating points: the kit LVS's extracted netlist (<cell>_extracted.cir, the
same extraction the walk uses) converted by pair_audit.library.sim.to_ngspice; one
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

from pair_audit import CELLS_DIR, DECKS_DIR
from pair_audit.kit import InputError, klayout_exe, pdk_root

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
from pair_audit.checks import dcop as _dcop  # re-solving what ngspice's plain DC solve misses
from pair_audit.checks import em as _em  # CML.em lives in pair_audit/checks/em.py
from pair_audit.library.sim import MOS_MODELS
RULE_TEXT.update(_em.RULE_TEXT)
ALL_RULES = list(RULE_TEXT)


# ------------------------------------------------------------------------------- limits

def _num(v):
    from pair_audit.library.sim import _si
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
    pieces: int = 1            # a resistor the kit's LVS merged from this many drawn series pieces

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
    from pair_audit.library.sim import _device, _subckt_block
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
        elif kind in MOS_MODELS:
            tn = dict(zip("DGSB", nets))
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


def _element_name(cls, bare, names, cell):
    """The schematic's element name of a device the kit's reader stripped of its letter:
    as written in the CDL (names: lvs.cdl_names) or the letter of its class put back."""
    from pair_audit.checks.lvs import _PREFIX
    hit = names.get((cell.upper(), cls.upper(), bare.upper()))
    if hit:
        return hit
    for rx, letter in _PREFIX:
        if rx.search(cls):
            return letter + bare
    return bare


def ckt_from_lvsdb(path, name, cdl=None):
    """Layout netlist of the kit's LVS (.lvsdb) -> Ckt, names from the cross-reference
    (element names as the schematic cdl writes them)."""
    from pair_audit.checks.lvs import cdl_names
    elem_names = cdl_names(cdl) if cdl else {}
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
            if not dc.name.lower().startswith("npn") and dc.name.lower() not in MOS_MODELS:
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
                # the kit's reader strips the element letter: put it back
                sname = _element_name(dc.name, od.expanded_name(), elem_names, name)
        lname = d.expanded_name()
        dv = Dev(sname or lname, dc.name, nets, params, box, lname)
        if dv.is_res:
            # the kit's LVS merges a resistor drawn as pieces in series into one
            # device (l summed) and keeps the pieces as its combined abstracts; each
            # piece has its own heads, which the merged device does not (issue 24)
            n = 1 + sum(1 for _ in d.each_combined_abstract())
            m = int(round(params.get("m") or 1))
            dv.pieces = max(1, n // m) if m >= 1 and n % m == 0 else 1
        dv._matched = sname is not None
        devs.append(dv)
    _name_unmatched(lvs, name, devs, labels, elem_names)
    return Ckt(name, devs, labels, pins, source=str(path)), lvs


def _name_unmatched(lvs, name, devs, labels, names=None):
    """Devices the kit's cross-reference left unpaired (a damaged layout) get the
    name of the schematic device of the same class whose terminal nets carry the
    same names on most terminals (at least two; a resistor's ends in either order)."""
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
            sn = _element_name(dc.name, sd.expanded_name(), names or {}, name)
            if sn in taken:
                continue
            score = 0
            ends = [{x.upper() for x in labels.get(n, ())} for n in (d.ends() if not d.is_hbt else [])]
            for td in dc.terminal_definitions():
                tn = td.name
                net = sd.net_for_terminal(td.id())
                sname_ = (net.name or "").upper() if net is not None else ""
                if not d.is_hbt and "sub" not in tn.lower():
                    # interchangeable ends (a resistor's): any unused layout end with that name
                    hit = next((e for e in ends if sname_ and sname_ in e), None)
                    if hit is not None:
                        ends.remove(hit)
                        score += 1
                    continue
                if not d.is_hbt:
                    tn = "S"
                ln = d.nets.get(tn)
                if ln is not None and sname_ and sname_ in {x.upper() for x in labels.get(ln, ())}:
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
    emitter: str                                   # the common node (the tail's collector)
    degen: dict = field(default_factory=dict)      # HBT name -> its emitter resistor (degenerated pair)


@dataclass
class Mirror:
    ref: Dev                   # diode-connected reference (base = collector)
    net: str                   # its base/collector net: the bias of the mirror's outputs
    feeds: list                # resistors that feed the reference


@dataclass
class Topo:
    ckt: Ckt
    vcc: list
    vss: list
    hbts: list
    pairs: list
    tails: list            # HBTs whose collector is a pair's common node
    efs: list              # emitter followers (collector on VCC, not in a pair)
    ef_sources: list       # HBTs whose collector is an emitter follower's emitter
    loads: dict            # HBT name -> [resistors on its collector]
    res: list
    mirrors: list = field(default_factory=list)
    bias_nets: list = field(default_factory=list)   # base nets of the current sources (tails, follower sources)
    coll_res: dict = field(default_factory=dict)   # source HBT name -> resistor in series with its collector

    def mirror_of(self, k):
        return next((m for m in self.mirrors if m.net == k), None)

    def collector(self, q):
        """A current source's collector net as its pair / follower sees it: past a
        series collector resistor (one that alone shares the HBT's collector net,
        e.g. cml_buf_1's RC dropping the tail's excess VCE at the top of the supply)."""
        r = self.coll_res.get(q.name)
        if r is None:
            return q.nets.get("C")
        a, b = r.ends()
        return b if a == q.nets.get("C") else a


def rail_names(spec):
    """(supply names, ground names): VCC/VDD and VSS/GND, plus the spec's supply
    entries (a supply of 0 V is a ground)."""
    sup, gnd = list(SUPPLY_NAMES), list(GROUND_NAMES)
    for k, v in ((spec or {}).get("supply") or {}).items():
        if isinstance(v, dict):
            v = v.get("nominal", v.get("typ", next(iter(v.values()), None)))
        try:
            v = _num(v)
        except Exception:
            continue
        (gnd if v == 0 else sup).append(str(k))
    return sup, gnd


def _emitter_node(q, res, rails, ckt, terms):
    """(common node, resistor) of an HBT whose emitter reaches the rest of the circuit
    through exactly one resistor (an emitter-degenerated pair half), else (emitter, None)."""
    e = q.nets.get("E")
    if e is None or e in rails or e in ckt.pins:
        return e, None
    on = terms.get(e, [])
    rs = [d for d, t in on if d.is_res and t in ("A", "B")]
    others = [(d, t) for d, t in on if not (d is q and t == "E") and not (d.is_res and t in ("A", "B"))
              and t != "S"]
    if len(rs) == 1 and not others:
        r = rs[0]
        a, b = r.ends()
        n = b if a == e else a
        if n is not None and n != e and n not in rails:
            return n, r
    return e, None


def topology(ckt, spec=None):
    sup, gnd = rail_names(spec)
    vcc = ckt.nets_named(sup)
    vss = ckt.nets_named(gnd)
    rails = set(vcc) | set(vss)
    hbts = [d for d in ckt.devs if d.is_hbt]
    res = [d for d in ckt.devs if d.is_res]
    terms = {}
    for d in ckt.devs:
        for t, n in d.nets.items():
            terms.setdefault(n, []).append((d, t))
    by_e = {}
    for q in hbts:
        node, r = _emitter_node(q, res, rails, ckt, terms)
        by_e.setdefault(node, []).append((q, r))
    pairs = []
    for e, group in by_e.items():
        if e is None or e in rails:
            continue
        for (a, ra), (b, rb) in itertools.combinations(group, 2):
            if a.nets.get("B") != b.nets.get("B") and a.nets.get("B") != a.nets.get("C") \
                    and b.nets.get("B") != b.nets.get("C"):
                pairs.append(Pair(a, b, e, {q.name: r for q, r in ((a, ra), (b, rb)) if r is not None}))
    in_pair = {id(p.a) for p in pairs} | {id(p.b) for p in pairs}
    ce = {p.emitter for p in pairs}
    efs = [q for q in hbts if q.nets.get("C") in vcc and id(q) not in in_pair]
    ef_out = {q.nets.get("E") for q in efs}
    # a series collector resistor: the only other device on the HBT's collector net
    coll_res = {}
    for q in hbts:
        c = q.nets.get("C")
        if id(q) in in_pair or c in rails or c in ce or c in ef_out:
            continue
        on = [d for d in ckt.devs if d is not q and c in d.nets.values()]
        if len(on) == 1 and on[0].is_res and c in on[0].ends():
            a, b = on[0].ends()
            if (b if a == c else a) in ce | ef_out:
                coll_res[q.name] = on[0]
    eff = lambda q: next((b if a == q.nets.get("C") else a for a, b in [coll_res[q.name].ends()]), None) \
        if q.name in coll_res else q.nets.get("C")
    tails = [q for q in hbts if eff(q) in ce and id(q) not in in_pair]
    ef_sources = [q for q in hbts if eff(q) in ef_out and id(q) not in in_pair]
    loads = {}
    for p in pairs:
        for q in (p.a, p.b):
            c = q.nets.get("C")
            if c in ce:
                continue   # collector feeds the pair above: no load
            loads[q.name] = [r for r in res if c in r.ends()]
    # current mirrors: a diode-connected HBT (base = collector, not a rail) fed through a
    # resistor; its base net biases the current sources that share it
    mirrors = []
    for q in hbts:
        k = q.nets.get("B")
        if k is None or k != q.nets.get("C") or k in rails or id(q) in in_pair:
            continue
        feeds = [r for r in res if k in r.ends()]
        if feeds:
            mirrors.append(Mirror(q, k, feeds))
    bias_nets = []
    for q in tails + ef_sources:
        k = q.nets.get("B")
        if k is not None and k not in rails and k not in bias_nets:
            bias_nets.append(k)
    return Topo(ckt, vcc, vss, hbts, pairs, tails, efs, ef_sources, loads, res, mirrors, bias_nets, coll_res)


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
        for prm in ("Nx", "we", "le", "m"):
            va = _param(a, prm)
            vb = _param(b, prm)
            if prm == "m":
                va, vb = va or 1, vb or 1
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
        ra, rb = p.degen.get(a.name), p.degen.get(b.name)
        if (ra is None) != (rb is None) or (ra is not None and _rsig(ra) != _rsig(rb)):
            def dg(q, r):
                return f"{q.name}: " + (f"{r.name} {r.model} w={_fmt(_param(r, 'w'))} l={_fmt(_param(r, 'l'))}" if r else "none")
            items.append(Item("CML.pair", f"{tag}: emitter degeneration differs ({dg(a, ra)}; {dg(b, rb)})",
                              [_dbox(r.box) for r in (ra, rb) if r is not None and r.box is not None] or where,
                              [a.name, b.name] + [r.name for r in (ra, rb) if r is not None]))
            ok = False
        lay = "not compared (no layout)"
        if ld is not None and a.box is not None and b.box is not None:
            verdict, w, why = compare_layouts(ld, lim, a, b)
            lay = verdict
            if verdict != "equal":
                items.append(Item("CML.pair", f"{tag}: {b.name} layout {verdict} against {a.name}: {why}",
                                  w or where, [a.name, b.name]))
                ok = False
        info.append(f"{tag}: Nx {_fmt(_param(a, 'Nx'))}/{_fmt(_param(b, 'Nx'))}, m {_fmt(_param(a, 'm') or 1)}/"
                    f"{_fmt(_param(b, 'm') or 1)}, "
                    + (f"degenerated by {ra.name if ra else '-'}/{rb.name if rb else '-'}, " if (ra or rb) else "")
                    + "loads "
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
    from pair_audit.library.draw import frame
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


def bias_names(spec):
    """The bias nets the spec (or --bias) gives a voltage for."""
    b = (spec or {}).get("bias") or {}
    return [str(k) for k in b] if isinstance(b, dict) else []


def check_bias(topo, spec, gds, cell, lim):
    """Every bias net (those the spec or --bias names, and the base net of every current
    source the walk finds) reaches only current-source bases, its pin, and, for a current
    mirror's net, the diode-connected reference and the resistor that feeds it. gds: check
    the rail bands too (library-frame cells only)."""
    items, info = [], []
    ckt = topo.ckt
    checks = {}
    for vb in bias_names(spec):
        keys = ckt.nets_named([vb])
        if not keys:
            items.append(Item("CML.bias", f"no bias net {vb} in the netlist", [], [vb]))
            continue
        for k in keys:
            checks.setdefault(k, vb)
    for k in topo.bias_nets:
        checks.setdefault(k, ckt.nname(k))
    if not checks:
        info.append("no bias net: the cell has no current source (tail or follower source)")
    rails = {k: "VCC" for k in topo.vcc}
    rails.update({k: "VSS" for k in topo.vss})
    sup, gnd = rail_names(spec)
    rail_up = {n.upper() for n in sup + gnd}
    sources = {id(q) for q in topo.tails + topo.ef_sources}
    for k, vb in checks.items():
        names = ckt.labels.get(k, set())
        on_rail = rails.get(k)
        if on_rail or any(n.upper() in rail_up for n in names):
            which = on_rail or next(n for n in names if n.upper() in rail_up)
            title = "bias on VDD/VCC" if (k in topo.vcc or which.upper() in {n.upper() for n in sup}) else "bias on VSS"
            items.append(Item("CML.bias", f"{title}: net {vb} is the same net as {which} (net {ckt.nname(k)})",
                              [], [vb, which]))
            continue
        mirror = topo.mirror_of(k)
        for d in ckt.devs:
            for t, n in d.nets.items():
                if n != k:
                    continue
                if d.is_hbt and t == "B" and id(d) in sources:
                    continue
                if mirror is not None and ((d is mirror.ref and t in ("B", "C")) or
                                           (any(d is r for r in mirror.feeds) and t in ("A", "B"))):
                    continue          # the mirror's reference and its feed set this bias
                what = ("the base of {0}, which is not a current source (its collector is net {1})".format(d.name, ckt.nname(d.nets.get("C")))
                        if d.is_hbt and t == "B" else f"terminal {t} of {d.name} ({d.model})")
                items.append(Item("CML.bias", f"{vb} reaches {what}", [_dbox(d.box)] if d.box else [], [vb, d.name]))
        srcs = [q.name for q in topo.tails + topo.ef_sources if q.nets.get("B") == k]
        line = f"{vb} drives the bases of {', '.join(srcs) or 'nothing'}"
        if mirror is not None:
            line += (f"; set by the current mirror's diode-connected reference {mirror.ref.name} (base = collector), "
                     f"fed by {', '.join(r.name for r in mirror.feeds)}")
        elif k in ckt.pins:
            line += "; from its pin"
        info.append(line)
    vb = bias_name(spec)
    if gds is not None:
        from pair_audit.library.draw import frame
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


def main_supply(spec):
    """(name, entry) of the positive supply that sets the corners' VCC: the spec's
    supply entry of VCC/VDD, else its first non-zero one; (VCC, None) if none."""
    sup = (spec or {}).get("supply") or {}
    names, _ = rail_names(spec)
    for n in names:
        for k, v in sup.items():
            if str(k).upper() == n.upper():
                return str(k), v
    return "VCC", None


def top_supply(spec):
    """The top of the main supply's range (the fast corner's supply): the spec's
    corners.fast vcc, else its supply entry's fast or max; None if it states none."""
    c = ((spec or {}).get("corners") or {}).get("fast") or {}
    if isinstance(c, dict) and c.get("vcc") is not None:
        return _num(c["vcc"])
    _, sup = main_supply(spec)
    if isinstance(sup, dict):
        for k in ("fast", "max"):
            if sup.get(k) is not None:
                return _num(sup[k])
    return None


NO_FAST = ("fast corner (bcs models, top of the supply) not run: the supply states no top of its range "
           "(give --supply NET=V:VSLOW:VFAST or supply: {max: ...} in a spec)")


def corner_table(spec):
    """Corners of the headroom check: typ, slow and cold (slow at -40 C). The spec's
    corners override pair_audit.library.sim.CORNERS; the spec's corner at -40 C or colder (any
    name, e.g. headroom_cold) is the cold one. A corner's supply: the spec's corner
    vcc, else the spec's supply (nominal at typ, slow at the others), else CORNERS."""
    from pair_audit.library.sim import CORNERS
    table = {k: dict(v) for k, v in CORNERS.items()}
    c = (spec or {}).get("corners")
    own_vcc = set()
    if isinstance(c, dict):
        for k, v in c.items():
            table[k] = {**table.get(k, {}), **(v or {})}
            if v and "vcc" in v:
                own_vcc.add(k)
        # the fast corner (bcs models, top of the supply) is cold too, but not the
        # headroom corner: take a -40 C corner on the wcs/typ models
        cold = [k for k, v in c.items() if v and float(v.get("temp", 25)) <= -40
                and k != "fast" and "bcs" not in str(v.get("hbt", ""))]
        if cold:
            table["cold"] = table[cold[0]]
            if cold[0] in own_vcc:
                own_vcc.add("cold")
    _, sup = main_supply(spec)
    if "fast" not in own_vcc and top_supply(spec) is None:
        # the fast corner is the top of the supply range: a cell whose spec / --supply
        # states none (a foreign layout with --supply VCC=3.3:3.0) has no fast corner
        table.pop("fast", None)
    for k, v in table.items():
        v.setdefault("name", k)
        if k in own_vcc or sup is None:
            continue
        if isinstance(sup, dict):
            # fast sits at the top of the supply: the spec's fast / max, else nominal
            keys = ("nominal",) if k == "typ" else ("fast", "max", "nominal") if k == "fast" else ("slow",)
            key = next((x for x in keys if sup.get(x) is not None), None)
            v["vcc"] = _num(sup.get(key) if key else sup.get("nominal", sup.get("typ")))
        else:
            v["vcc"] = _num(sup)
    return table


def cmos_inputs(spec):
    """{pin: VDD} of the spec's single-ended kit CMOS inputs (cmos_inputs: {A: {vdd: 1.2}}):
    the benches drive them at 0 V and at VDD."""
    out = {}
    for k, v in ((spec or {}).get("cmos_inputs") or {}).items():
        out[k] = float((v or {}).get("vdd", 1.2)) if isinstance(v, dict) else float(v)
    return out


def second_supply(spec, ports):
    """(port, volts) of a cell's kit CMOS supply (VDD beside VCC: the interface
    cells), else None: the benches give it its own source at the spec's nominal."""
    up = {p.upper(): p for p in ports}
    if "VCC" in up and "VDD" in up:
        v = ((spec or {}).get("supply") or {}).get("VDD") or {}
        return up["VDD"], float(v.get("nominal", 1.2) if isinstance(v, dict) else v)
    return None


def mos_lib_lines(ng_text, mos_corner):
    """.lib lines for the kit's MOS models when the netlist has MOS devices."""
    t = ng_text.lower()
    out = []
    if "sg13_hv_" in t:
        out.append(f".lib cornerMOShv.lib {mos_corner}")
    if "sg13_lv_" in t:
        out.append(f".lib cornerMOSlv.lib {mos_corner}")
    return out


def spec_swing(spec):
    s = (spec or {}).get("swing")
    if s is None:
        s = (spec or {}).get("swing_single_ended")
    if isinstance(s, dict):
        s = s.get("nominal", s.get("typ"))
    return _num(s if s is not None else 0.3)


def _pin_level(spec, net_name):
    """VBE shifts below collector level of an input pin (spec sim.pins.<X>.level for
    X_P/X_N, or sim.pins.<name>.level); 0 for a differential pin the spec does not name,
    None for any other name."""
    pins = ((spec or {}).get("sim") or {}).get("pins") or {}
    p = pins.get(net_name) or pins.get(net_name.upper())
    if isinstance(p, dict) and "level" in p:
        return int(p["level"])
    m = re.fullmatch(r"(.+)_[PN]", net_name, re.I)
    if not m:
        return None
    p = pins.get(m.group(1)) or pins.get(m.group(1).upper()) or {}
    return int(p.get("level", 0))


def input_nets(topo, spec):
    """Ports that reach nothing but HBT bases (and are no bias net): the cell's inputs."""
    ckt = topo.ckt
    given = {k for n in bias_names(spec) for k in ckt.nets_named([n])}
    rails = set(topo.vcc) | set(topo.vss)
    out = []
    for k in sorted(ckt.pins, key=str):
        if k in rails or k in given or k in topo.bias_nets or topo.mirror_of(k):
            continue
        terms = [(d, t) for d in ckt.devs for t, n in d.nets.items() if n == k]
        if terms and all(d.is_hbt and t == "B" for d, t in terms):
            out.append(k)
    return out


class Levels:
    """Worst-case DC node voltages of a CML cell, as linear forms a*VCC + b (a in {0, 1}).

    Inputs: a signal pin at level L is high at VCC - L*VBE, low at high - swing.
    An emitter follower's emitter is its base minus VBE; a pair's common node is
    its higher base minus VBE (minus I*R of an emitter-degenerated pair); a loaded
    collector is VCC (off) or VCC - I*R (on, R of its load in the cell or of the
    bench's load on an output); a current source's emitter is I*Rdeg above VSS; a
    bias net is its given voltage, a current mirror's net one VBE above the
    reference's emitter."""

    def __init__(self, topo, spec, vbe, itail, swing, corner="typ", ext_loads=None):
        self.t, self.spec, self.vbe, self.i, self.swing = topo, spec, vbe, itail, swing
        self.vb = {}
        for n in bias_names(spec):
            for k in topo.ckt.nets_named([n]):
                self.vb[k] = _bias_value(spec, corner, n)
        self.inputs = set(input_nets(topo, spec))
        self.ext = dict(ext_loads or {})
        self.memo = {}

    def _deg_drop(self, q):
        """I*R of the resistor from q's emitter to a ground rail (0 if the emitter is on it)."""
        e = q.nets.get("E")
        if e in self.t.vss:
            return 0.0
        degs = [r for r in self.t.res if e in r.ends() and set(r.ends()) & set(self.t.vss)]
        return self.i * min(_res_ohm(r) for r in degs) if degs else None

    def common_node(self, p, depth=0):
        ha = self.net_high(p.a.nets["B"], depth + 1)
        hb = self.net_high(p.b.nets["B"], depth + 1)
        if not (ha and hb and ha[0] == hb[0]):
            return None
        drop = min((self.i * _res_ohm(r) for r in p.degen.values()), default=0.0) \
            if len(p.degen) == 2 else 0.0
        return (ha[0], max(ha[1], hb[1]) - self.vbe - drop)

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
        mirror = t.mirror_of(k)
        if k in self.vb:
            r = (0, self.vb[k])
        elif mirror is not None:
            d = self._deg_drop(mirror.ref)
            r = None if d is None else (0, self.vbe + d)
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
                r = self.common_node(pair, depth)
            elif k in t.ckt.pins and (lvl is not None or k in self.inputs):
                r = (1, -(lvl or 0) * self.vbe)
            elif k in self.ext:
                r = (1, 0.0)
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
        if c in self.ext:
            return (1, -self.i * self.ext[c])
        # an upper pair conducting: its common node follows its higher base; in a
        # static state of differential inputs one base is high
        return self.net_high(c)

    def emitter_of_source(self, q):
        e = q.nets.get("E")
        if e in self.t.vss:
            return (0, 0.0)
        if q.nets.get("B") in self.vb:
            # a current source on a bias voltage: its emitter sits one VBE below it
            # (the degeneration drop is VB - VBE, which sets the current)
            return (0, self.vb[q.nets["B"]] - self.vbe)
        d = self._deg_drop(q)
        return None if d is None else (0, d)


def _res_ohm(r):
    """Nominal resistance of a resistor device (DESIGN.md 2: rppd 260 l/w + 70/w ohm)."""
    if r.model.lower() == "r":
        return _num(r.params.get("value"))
    w, l = _param(r, "w"), _param(r, "l")
    m = r.model.lower()
    if m == "rppd":
        return 260.0 * l / w + 70.0 / w * r.pieces
    if m == "rsil":
        return 7.0 * l / w
    if m == "rhigh":
        return 1360.0 * l / w
    raise InputError(f"resistor {r.name}: model {r.model} has no resistance formula")


def predict_vce(topo, spec, lim, corner, vcc, ext_loads=None):
    """Predicted worst (lowest, highest) static VCE per HBT at a corner and supply.
    Returns {hbt name: (vce_min, vce_max, role, a)} where a = d(vce_min)/d(VCC).
    ext_loads: {net: ohm} loads the DC bench puts on outputs with none in the cell."""
    itail = spec_tail_current(spec)
    vbe = vbe_at(lim, corner, itail)
    swing = spec_swing(spec)
    L = Levels(topo, spec, vbe, itail, swing, corner, ext_loads)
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
            c = topo.collector(q)
            if q in topo.tails:
                p = next(p for p in topo.pairs if p.emitter == c)
                chi = L.common_node(p)
                if not chi:
                    continue
                clo = chi  # static differential inputs: one base is always high
            else:
                ef = next(x for x in topo.efs if x.nets.get("E") == c)
                bh = L.net_high(ef.nets["B"])
                if not bh:
                    continue
                chi = (bh[0], bh[1] - vbe)
                clo = (bh[0], bh[1] - vbe - (swing if ef.nets["B"] in topo.ckt.pins or L._loaded(ef.nets["B"])
                                             or ef.nets["B"] in L.ext else 0))
            e = L.emitter_of_source(q)
            if e is None:
                continue
            rc = topo.coll_res.get(q.name)
            if rc is not None:      # the series collector resistor drops I x R
                drop = itail * _res_ohm(rc)
                chi, clo = (chi[0], chi[1] - drop), (clo[0], clo[1] - drop)
            out[q.name] = (ev(clo) - ev(e), ev(chi) - ev(e), "tail" if q in topo.tails else "follower source", clo[0] - e[0])
        elif q in topo.efs:
            bh = L.net_high(q.nets["B"])
            if not bh:
                continue
            vmax = vcc - (ev(bh) - vbe - (swing if bh[0] else 0))
            out[q.name] = (vcc - (ev(bh) - vbe), vmax, "follower", 1 - bh[0])
        elif any(q is m.ref for m in topo.mirrors):
            out[q.name] = (vbe, vbe, "mirror reference", 0)
    return out


def _bias_value(spec, corner, name=None):
    b = (spec or {}).get("bias") or {}
    if not b:
        raise InputError("spec.yaml gives no bias voltage (bias: {VB: ...})")
    v = b.get(name) if name is not None and name in b else list(b.values())[0]
    from pair_audit.library import bias
    if bias.is_source(v):       # VB from the bias cell (pair_audit/library/bias.py)
        return bias.vb(corner_table(spec)[corner], v["source"])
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


def analytic_headroom(topo, spec, lim, supply_by_corner, ext_loads=None):
    """Per stack (VCC -> VSS path): the supply it needs and the margin at the worst
    slow corner; plus the per-corner VCE predictions of every HBT.

    Along a stack the node voltages are linear in VCC (Levels): above the tail they
    follow VCC (load drop, one VBE per base-emitter level), below it they are fixed
    by the degeneration drop. An HBT whose VCE follows VCC (the tail, a follower's
    source) needs VCC >= VCC_now + (vce_min - VCE_now); one whose VCE does not
    depend on VCC (a pair HBT between two levels) either has VCE >= vce_min at any
    supply or at none (need = infinity)."""
    preds = {c: predict_vce(topo, spec, lim, c, supply_by_corner[c], ext_loads) for c in supply_by_corner}
    itail = spec_tail_current(spec)
    vmin = lim["vce_min"]
    rows = []
    emitters = {}
    for c in supply_by_corner:
        L = Levels(topo, spec, vbe_at(lim, c, itail), itail, spec_swing(spec), c, ext_loads)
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


BENCH_SUBCKT = "pa_dut"     # the DC bench's name for the cell under test


def bench_netlist(ckt, cname, ports, extra=()):
    """ngspice subcircuit of the walked netlist itself (so the DC bench simulates the
    devices under the names the walk and the report use: an LVS-merged device, m=2,
    is one element with m=2 and its LVS name; a resistor the LVS merged from pieces
    in series is its pieces again, R<i>_<j>, each with its own heads). ports: the
    schematic's pins; extra: net keys made pins too (bias nets inside the cell that
    get a voltage). A net that reaches only substrate terminals (a substrate tied
    outside the cell) is tied to ground. Returns (text, bench ports, {instance: device name}, [(inst, C, E, B)])."""
    from pair_audit.library.sim import to_ngspice
    names, used = {}, set()
    for p in ports:
        ks = ckt.nets_named([p])
        if not ks:
            raise InputError(f"pin {p} is not on any net of the netlist (open in the layout)")
        k = ks[0]
        if k in names:
            raise InputError(f"pins {names[k]} and {p} are one net")
        names[k] = p
        used.add(p.upper())
    bench_ports = list(ports)
    terms = {}
    for d in ckt.devs:
        for t, n in d.nets.items():
            terms.setdefault(n, []).append((d, t))

    def nm(k):
        if k is None:
            return "0"
        if k not in names:
            on = terms.get(k, [])
            if on and all(t == "S" for _, t in on) and k not in ckt.pins:
                return "0"
            base = sorted(ckt.labels.get(k) or [str(k)])[0]
            cand = re.sub(r"[^A-Za-z0-9_]", "_", base).strip("_") or "n"
            if not cand[0].isalpha():
                cand = "n" + cand
            while cand.upper() in used:
                cand += "_x"
            names[k] = cand
            used.add(cand.upper())
        return names[k]
    for k in extra:
        if k not in names:
            bench_ports.append(nm(k))
    lines = [f".SUBCKT {cname} {' '.join(bench_ports)}"]
    order = []
    for i, d in enumerate(ckt.devs, 1):
        if d.is_hbt:
            nx = int(round(_param(d, "Nx") or 1))
            m = _param(d, "m") or 1
            lines.append(f"Q{i} {nm(d.nets.get('C'))} {nm(d.nets.get('B'))} {nm(d.nets.get('E'))} "
                         f"{nm(d.nets.get('S'))} {d.model} Nx={nx} m={int(round(m))}")
            order.append(d)
        elif d.is_res and d.model.lower() != "r":
            w, length = _param(d, "w"), _param(d, "l")
            if not w or not length:
                raise InputError(f"resistor {d.name}: no w/l")
            extra_p = ""
            b = _param(d, "b")
            if b:
                extra_p += f" b={int(round(b))}"
                ps = _param(d, "ps")
                if ps:
                    extra_p += f" ps={ps if abs(ps) >= 1e-3 else ps * 1e6}u"
            m = _param(d, "m")
            if m and m != 1:
                extra_p += f" m={int(round(m))}"
            a_, b_ = d.ends()
            if d.pieces > 1:
                # as drawn: the merged device's pieces in series, each with its heads
                ends = [nm(a_)] + [f"piece_r{i}_{j}" for j in range(1, d.pieces)] + [nm(b_)]
                for j in range(d.pieces):
                    lines.append(f"R{i}_{j} {ends[j]} {ends[j + 1]} {nm(d.nets.get('S'))} {d.model} w={w}u "
                                 f"l={length / d.pieces:.6g}u{extra_p}")
            else:
                lines.append(f"R{i} {nm(a_)} {nm(b_)} {nm(d.nets.get('S'))} {d.model} w={w}u l={length}u{extra_p}")
        elif d.model.lower() == "r":
            a_, b_ = d.ends()
            lines.append(f"R{i} {nm(a_)} {nm(b_)} {_num(d.params.get('value'))}")
        elif d.model.lower() in ("ptap1", "ntap1"):
            continue
        elif d.model.lower() in MOS_MODELS:
            w, length = _param(d, "w"), _param(d, "l")
            if not w or not length:
                raise InputError(f"MOS {d.name}: no w/l")
            extra_p = "".join(f" {k}={int(round(_param(d, k)))}" for k in ("ng", "m") if (_param(d, k) or 1) != 1)
            lines.append(f"M{i} {' '.join(nm(d.nets.get(t)) for t in ('D', 'G', 'S', 'B'))} {d.model.lower()} "
                         f"w={w}u l={length}u{extra_p}")
        else:
            raise InputError(f"device {d.name}: model {d.model} is not simulated by the DC bench")
    lines.append(f".ENDS {cname}")
    text, hbts = to_ngspice("\n".join(lines) + "\n", cname, bench_ports, "the walked netlist")
    if len(hbts) != len(order):
        raise InputError("the DC bench lost an HBT")
    return text, bench_ports, {h[0]: d.name for h, d in zip(hbts, order)}, hbts


def bench_plan(topo, spec, ports, lim):
    """How the DC bench drives the cell, as a neighbour would: supplies and every given
    bias (also on a net that is no pin), differential or single inputs at their levels,
    outputs with no load in the cell loaded as the next stage's load would (spec
    output_load, else swing / tail current) or, for a follower's emitter with no pull-
    down, sunk by the tail current. Returns a dict; its 'notes' say what was assumed."""
    ckt = topo.ckt
    itail = spec_tail_current(spec)
    swing = spec_swing(spec)
    rails_sup, rails_gnd = set(topo.vcc), set(topo.vss)
    main, _ = main_supply(spec)
    plan = {"conn": {}, "bias": [], "inputs": [], "loads": [], "ext": {}, "extra": [], "notes": []}
    port_key = {p: (ckt.nets_named([p]) or [None])[0] for p in ports}
    given = {}
    for n in bias_names(spec):
        for k in ckt.nets_named([n]):
            given.setdefault(k, n)
    inputs = set(input_nets(topo, spec))
    for k, n in given.items():
        node = "vb_" + re.sub(r"[^a-z0-9_]", "_", n.lower())
        plan["bias"].append((n, node))
        if k not in ckt.pins:
            plan["extra"].append((k, node))
            plan["notes"].append(f"bias {n} is no pin of the cell: the bench applies it to the net inside")
    out_ports = []
    cins = {p.upper(): v for p, v in cmos_inputs(spec).items()}
    plan["cmos"] = []
    sec = second_supply(spec, ports)
    plan["vdd"] = sec[1] if sec else None
    for p, k in port_key.items():
        if sec and p == sec[0]:
            plan["conn"][p] = "vdd"     # the kit's CMOS supply beside VCC: its own source
        elif p.upper() in cins:
            # a kit CMOS input (cmos_inputs: in the spec): driven at 0 V and at its VDD
            plan["conn"][p] = "n_" + re.sub(r"[^a-z0-9_]", "_", p.lower())
            plan["cmos"].append((p, plan["conn"][p], cins[p.upper()]))
        elif k in rails_gnd:
            plan["conn"][p] = "0"
        elif k in rails_sup:
            plan["conn"][p] = "vcc"
        elif k in given:
            plan["conn"][p] = "vb_" + re.sub(r"[^a-z0-9_]", "_", given[k].lower())
        else:
            plan["conn"][p] = "n_" + re.sub(r"[^a-z0-9_]", "_", p.lower())
            if k in inputs:
                continue
            out_ports.append((p, k))
    # inputs: X_P/X_N pins, then the two bases of a pair, then single pins
    left = {k: p for p, k in port_key.items() if k in inputs}
    groups = []
    for p, k in list(port_key.items()):
        m = re.fullmatch(r"(.+)_P", p, re.I)
        if k in left and m:
            n = next((q for q in port_key if q.upper() == f"{m.group(1)}_N".upper() and port_key[q] in left), None)
            if n:
                groups.append([p, n])
                left.pop(k)
                left.pop(port_key[n])
    for pr in topo.pairs:
        ka, kb = pr.a.nets.get("B"), pr.b.nets.get("B")
        if ka in left and kb in left:
            groups.append([left.pop(ka), left.pop(kb)])
    groups += [[p] for p in left.values()]
    for g in groups:
        plan["inputs"].append([(p, _level_of(spec, p)) for p in g])
    # outputs
    loaded = []
    for p, k in out_ports:
        on = [(d, t) for d in ckt.devs for t, n in d.nets.items() if n == k]
        sources = {id(q) for q in topo.tails + topo.ef_sources}
        emitter = any(d.is_hbt and t == "E" and d.nets.get("C") in rails_sup for d, t in on)
        collector = not emitter and any(d.is_hbt and t == "C" and id(d) not in sources for d, t in on)
        to_sup = [d for d, t in on if d.is_res and set(d.ends()) & rails_sup]
        to_gnd = [d for d, t in on if (d.is_res and set(d.ends()) & rails_gnd) or (d.is_hbt and t == "C")]
        if collector and not to_sup:
            r_ext, how = _output_load(spec, itail, swing)
            plan["loads"].append(f"Rload_{p.lower()} {plan['conn'][p]} vcc {r_ext:.6g}")
            plan["ext"][k] = r_ext
            plan["notes"].append(f"output {p} has no load in the cell: the bench loads it with {r_ext:.0f} ohm to "
                                 f"{main} ({how})")
        elif emitter and not to_gnd:
            plan["loads"].append(f"Iload_{p.lower()} {plan['conn'][p]} 0 {itail:.6g}")
            plan["notes"].append(f"output {p} (a follower's emitter) has no pull-down in the cell: the bench sinks "
                                 f"{itail * 1e3:.3g} mA from it (the tail current)")
        elif collector or emitter:
            loaded.append(p)
        else:
            plan["notes"].append(f"pin {p} is neither input, output, supply nor bias: left open in the bench")
    if loaded:
        plan["notes"].append(f"outputs {', '.join(loaded)}: loaded in the cell; the next stage's inputs (bases) "
                             f"draw no DC load worth adding")
    return plan


def _level_of(spec, pin):
    lvl = _pin_level(spec, pin)
    return lvl or 0


def _output_load(spec, itail, swing):
    v = (spec or {}).get("output_load")
    if isinstance(v, dict):
        v = v.get("R", v.get("r"))
    if v is not None:
        return _num(v), "the spec's output_load"
    return swing / itail, f"default: swing {swing:.3g} V / tail current {itail * 1e3:.3g} mA; set output_load"


def op_decks(ng_text, cname, spec, table, lim, corners, work, bench):
    """The DC decks of run_op, one per corner (work/op_<corner>.cir, each input state an
    `op` and its VCE/VBE echo lines): [(corner, deck, states, VBE)]."""
    bench_ports, names, hbts, plan = bench
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    from pair_audit.library.sim import write_spiceinit
    write_spiceinit(work)
    (work / "cell.sp").write_text(ng_text)
    itail = spec_tail_current(spec)
    swing = spec_swing(spec)
    conn = dict(plan["conn"])
    extra_nodes = [node for _, node in plan["extra"]]
    port_nodes = [conn.get(p) for p in bench_ports[:len(bench_ports) - len(extra_nodes)]] + extra_nodes
    jobs = []
    for c in corners:
        cc = table[c]
        vcc = float(cc["vcc"])
        vbe = vbe_at(lim, c, itail)
        lines = [f"* pair-audit cml: DC operating points, corner {c}",
                 f".lib cornerHBT.lib {cc['hbt']}", f".lib cornerRES.lib {cc['res']}",
                 *mos_lib_lines(ng_text, cc.get("mos", "mos_tt")),
                 ".include cell.sp", f".temp {cc['temp']}", f"Vvcc vcc 0 {vcc}"]
        for n, node in plan["bias"]:
            lines.append(f"V{node} {node} 0 {_bias_value(spec, c, n)}")
        lines.append(f"Xdut {' '.join(port_nodes)} {cname}")
        if plan.get("vdd") is not None:
            lines.append(f"Vvdd vdd 0 {plan['vdd']}")
        lines += plan["loads"]
        ins = [p for g in plan["inputs"] for p, _ in g]
        for p in ins:
            lines.append(f"Vin_{p.lower()} {conn[p]} 0 0")
        cins = plan.get("cmos", [])
        for p, node, _ in cins:
            lines.append(f"Vcin_{p.lower()} {node} 0 0")
        states = list(itertools.product((0, 1), repeat=len(plan["inputs"]) + len(cins)))
        probes = []
        sub_ports = {p.lower(): n for p, n in zip(bench_ports, port_nodes)}
        for inst, cn, en, bn in hbts:
            def node(n):
                if n == "0":
                    return "0"
                return sub_ports.get(n.lower(), f"xdut.{n}".lower())
            probes.append((inst, node(cn), node(en), node(bn)))
        ctl = [".control", "option numdgt=7"]
        for si, st in enumerate(states):
            for g, b in zip(plan["inputs"], st):
                for j, (p, lvl) in enumerate(g):
                    hi = vcc - lvl * vbe
                    lo = hi - swing
                    on = b if j == 0 else 1 - b
                    ctl.append(f"alter vin_{p.lower()} dc={hi if on else lo}")
            for (p, _, vdd), b in zip(cins, st[len(plan["inputs"]):]):
                ctl.append(f"alter vcin_{p.lower()} dc={vdd if b else 0}")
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

    return jobs


def run_op(ng_text, cname, spec, table, lim, corners, work, bench):
    """DC operating points: every static input state, each corner. bench: (bench
    ports, {instance: name}, HBT probes, plan). Returns {corner: {device name:
    (vce_min, vce_max)}}, the corners with no operating point (each an error of the
    tool, one line naming corner, state and log) and notes on states re-solved."""
    _, names, hbts, _ = bench
    jobs = op_decks(ng_text, cname, spec, table, lim, corners, work, bench)
    res, errors, notes = {}, [], []
    devs = [h[0] for h in hbts]

    def one(job):
        """-> (corner, {device: (vce_min, vce_max)} or None, error, methods that re-solved states)."""
        c, deck, nstates, vbe = job
        timeout = lim.get("op_timeout", 600)
        try:
            out, _ = _dcop.ngspice(deck, timeout)
        except subprocess.TimeoutExpired:
            return c, None, f"DC operating point not run at {c}: ngspice did not finish in {timeout} s", []
        vals = _vce_lines(out)
        # a state whose lines did not all come back is solved again (pair_audit/checks/dcop.py)
        complete = lambda v, si: all(si in v.get(d, {}) for d in devs)
        again, left = _dcop.resolve(deck, [si for si in range(nstates) if not complete(vals, si)],
                                    lambda si, o: complete(_vce_lines(o), si), timeout)
        if left:
            cc = table[c]
            return c, None, (f"DC operating point not run at {c} ({cc['hbt']}/{cc['res']}, {cc['temp']} C, "
                             f"{main_supply(spec)[0]} {cc['vcc']} V): ngspice found no operating point for input "
                             f"state {left[0]} (of {nstates}; {_dcop.TRIED}); see {deck.with_suffix('.log')}"), []
        for si, (_, o) in again.items():
            for d, v in _vce_lines(o).items():
                vals.setdefault(d, {})[si] = v[si]
        # VCE min over the states in which the HBT conducts (VBE within
        # conducting_vbe_drop of its nominal VBE); VCE max over all states
        on = vbe - lim["conducting_vbe_drop"]
        r = {}
        for d in devs:
            v = [vals[d][si] for si in range(nstates)]
            r[names.get(d, d)] = (min((x for x, b in v if b >= on), default=None), max(x for x, _ in v))
        return c, r, None, sorted({f"state {si}: {m}" for si, (m, _) in again.items()})

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(jobs) or 1) as ex:
        for c, r, err, methods in ex.map(one, jobs):
            if err:
                errors.append(err)
                continue
            res[c] = r
            if methods:
                notes.append(f"DC op {c}: ngspice's plain solve found no operating point, re-solved alone "
                             f"({'; '.join(methods)}; pair_audit/checks/dcop.py)")
    return res, errors, notes


def _vce_lines(out):
    """{instance: {state: (vce, vbe)}} from the VCE echo lines of a DC deck's run."""
    vals = {}
    for m in re.finditer(r"^VCE (\d+) (\S+) ([-+\d.eE]+) ([-+\d.eE]+)\s*$", out, re.M):
        vals.setdefault(m.group(2), {})[int(m.group(1))] = (float(m.group(3)), float(m.group(4)))
    return vals


def check_headroom(topo, spec, lim, ng, work, do_sim=True, analytic=True, why_not=""):
    """ng: (ngspice subckt text, cell name, bench (ports, names, probes, plan)) or None.
    analytic False: the analytic part (and so the consistency check) does not run, why_not
    says why. Returns (items, info, stack rows, VCE table {corner: {device: (lo, hi)}}, errors
    of the tool: corners whose DC operating point ngspice did not find)."""
    items, info, tool_errors = [], [], []
    table = corner_table(spec)
    sup = _supplies(spec, table, lim)
    ext = ng[2][3]["ext"] if ng is not None else {}
    if analytic:
        rows, preds = analytic_headroom(topo, spec, lim, sup, ext)
    else:
        rows, preds = [], {}
        info.append(f"analytic headroom not run ({why_not}); the DC operating points decide alone, "
                    f"CML.headroom.consistency is not checked")
    if analytic:
        # a pair HBT whose collector load is a kit MOS (cml2cmos_1's PMOS mirror): the
        # analytic stacks model resistor loads only; say so, the DC points decide
        for p in topo.pairs:
            for q in (p.a, p.b):
                c = q.nets.get("C")
                mos = sorted(d.name for d in topo.ckt.devs if d.model.lower() in MOS_MODELS and c in d.nets.values())
                if mos and not topo.loads.get(q.name):
                    info.append(f"stack through {q.name}: no analytic figure (its collector load {', '.join(mos)} "
                                f"is a MOS); the DC operating points and CML.em decide")
    if "fast" in lim["headroom_corners"] and "fast" not in table:
        info.append(NO_FAST)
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
        sim, errs, op_notes = run_op(ng[0], ng[1], spec, table, lim, [c for c in lim["headroom_corners"] if c in table],
                                     work, ng[2])
        # a corner with no operating point is a failure of the bench, not of the circuit:
        # stated as not run, and an error of the run (exit 2)
        info += errs + op_notes
        tool_errors += errs
    if sim:
        for c, vals in sim.items():
            pr = preds.get(c, {})
            s_low, s_high = [], []
            for dn, (lo, hi) in sorted(vals.items()):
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
                if analytic and ((a and not sv) or (sv and not am)):
                    items.append(Item("CML.headroom.consistency",
                                      f"at {c}: the analytic headroom says {what} fails for {', '.join(sorted(a)) or 'no HBT'}, "
                                      f"the DC operating point for {', '.join(sorted(sv)) or 'no HBT'}: the check disagrees with itself",
                                      [], sorted(set(a) | set(sv))))
            fmt = lambda v: "off" if v is None else f"{v:.2f}"
            info.append(f"DC op {c}: " + ", ".join(f"{d} {fmt(lo)}..{hi:.2f}" for d, (lo, hi) in sorted(vals.items()))
                        + ("; predicted " + ", ".join(f"{d} {v[0]:.2f}..{v[1]:.2f}" for d, v in sorted(pr.items()))
                           if analytic else ""))
    elif ng is None:
        info.append("no DC operating point (no netlist to simulate)")
    if ng is not None:
        info += [f"DC bench: {n}" for n in ng[2][3]["notes"]]
    return items, info, rows, sim or {}, tool_errors


# ------------------------------------------------------------------------------- CML.tie

def run_tie_deck(gds, cell, lim, out_dir):
    import klayout.rdb as rdb
    from pair_audit.library.draw import frame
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

def _supply_value(spec, name=None):
    """Nominal value of a supply (default the main one), or None."""
    sup = (spec or {}).get("supply") or {}
    if name is None:
        name, v = main_supply(spec)
    else:
        v = next((x for k, x in sup.items() if str(k).upper() == name.upper()), None)
    if isinstance(v, dict):
        v = v.get("nominal", v.get("typ"))
    return None if v is None else _num(v)


def estimate_tail_current(topo, spec, lim):
    """(amps, how) of the tail current from the circuit when no spec gives it: a
    source on a given bias voltage with an emitter resistor, (VB - VBE) / R; a source on a
    current mirror, the reference current (supply - VBE) / (R feed + R reference's
    emitter) scaled by the emitter resistors (or, without them, by Nx*m). (None, why)
    if no tail can be worked out."""
    vbe = vbe_at(lim, "typ", 0.5e-3)
    vb = {}
    for n in bias_names(spec):
        for k in topo.ckt.nets_named([n]):
            vb[k] = (n, _bias_value(spec, "typ", n))
    vss = set(topo.vss)

    def r_deg(q):
        e = q.nets.get("E")
        if e in vss:
            return 0.0
        rs = [r for r in topo.res if e in r.ends() and set(r.ends()) & vss]
        return _res_ohm(rs[0]) if rs else None

    def area(q):
        return (_param(q, "Nx") or 1) * (_param(q, "m") or 1)
    for q in topo.tails or topo.ef_sources:
        b = q.nets.get("B")
        rd = r_deg(q)
        if b in vb and rd:
            i = (vb[b][1] - vbe) / rd
            return i, f"estimated from {q.name}: ({vb[b][0]} {vb[b][1]:.3g} V - VBE {vbe:.3g} V) / {rd:.0f} ohm"
        m = topo.mirror_of(b)
        if m is not None:
            feed = next((r for r in m.feeds if set(r.ends()) & set(topo.vcc)), None)
            vsup = _supply_value(spec)
            rr = r_deg(m.ref)
            if feed is None or vsup is None or rr is None:
                continue
            iref = (vsup - vbe) / (_res_ohm(feed) + rr)
            if rd and rr:
                i, scale = iref * rr / rd, f"x {rr:.0f}/{rd:.0f} ohm"
            else:
                i, scale = iref * area(q) / area(m.ref), f"x area {area(q):g}/{area(m.ref):g}"
            return i, (f"estimated from the mirror {m.ref.name} -> {q.name}: ({vsup:.3g} V - VBE {vbe:.3g} V) / "
                       f"({feed.name} {_res_ohm(feed):.0f} + {rr:.0f} ohm) {scale}")
    return None, "no tail current given (tail_current: in a spec, or --tail-current) and none can be worked " \
                 "out from a bias voltage or a current mirror"


def required_bias(topo, spec):
    """Bias nets of current sources that need a voltage from outside (a pin or a net
    that nothing in the cell drives) and have none: [(net name, [source names])]."""
    ckt = topo.ckt
    given = {k for n in bias_names(spec) for k in ckt.nets_named([n])}
    out = []
    for k in topo.bias_nets:
        if k in given or topo.mirror_of(k):
            continue
        drivers = [(d, t) for d in ckt.devs for t, n in d.nets.items() if n == k
                   and not (d.is_hbt and t == "B") and t != "S"]
        if drivers and k not in ckt.pins:
            continue        # set inside the cell (a divider, a follower): the bench simulates it
        srcs = [q.name for q in topo.tails + topo.ef_sources if q.nets.get("B") == k]
        out.append((ckt.nname(k), srcs))
    return out


def is_frame_cell(ld):
    """Does the layout follow the library's frame (a prBoundary 189/4 of the cell height)?"""
    from pair_audit.library.draw import CELL_H, frame
    if ld is None:
        return False
    l, d = frame()["boundary_layer"]
    r = ld.region(l, d)
    return not r.is_empty() and abs(r.bbox().height() * ld.dbu - CELL_H) < 1e-3


def em_bench(ng, ckt):
    """The DC bench's netlist as CML.em (pair_audit/checks/em.py) takes it: (text, ports, cell
    name, {hbts, names, inputs}); names maps every HBT and resistor instance to the
    walk's device name; plan: the DC bench's (bench_plan), which CML.em drives the
    cell by."""
    text, cname, (bports, names, hbts, plan) = ng
    names = dict(names)
    for line in text.splitlines():
        m = re.match(r"(XR\d+_R(\d+)(?:_\d+)?)\s", line)
        if m and 0 < int(m.group(2)) <= len(ckt.devs):
            names[m.group(1)] = ckt.devs[int(m.group(2)) - 1].name
    based = {n for d in ckt.devs if d.is_hbt for n in ckt.labels.get(d.nets.get("B"), ())}
    inputs = sorted({m.group(1) for p in bports for m in [re.fullmatch(r"(.+)_P", p, re.I)] if m and p in based})
    return text, bports, cname, {"hbts": hbts, "names": names, "inputs": inputs, "plan": plan}


def audit(cell, gds, cdl, spec, out_dir, lim=None, do_sim=True, layout=True, kit_flags=(),
          substrate_outside=False, assumed=()):
    """Run the four checks; return the results. spec: the cell's spec merged with the
    command line's values (--supply, --bias ...); assumed: notes on where they came from.
    Raises InputError (one line) when a value the checks need is missing."""
    from pair_audit.checks.lvs import kit_lvs
    from pair_audit.library.sim import cdl_ports
    lim = lim or load_limits()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    times = {}
    t0 = time.monotonic()
    ports = cdl_ports(Path(cdl).read_text(), cell)
    ld = None
    notes = list(assumed)
    if layout:
        secs, lvsdb, verdict, tail = kit_lvs(gds, cell, cdl, out_dir / "lvs", flags=kit_flags)
        times["kit LVS"] = secs
        if lvsdb is None:
            raise InputError(f"the kit's LVS wrote no lvsdb for {cell}: {' / '.join(tail)}")
        ckt, _ = ckt_from_lvsdb(lvsdb, cell, cdl)
        ld = LayoutData(gds, cell)
    else:
        ckt = ckt_from_cdl(cdl, cell)
        verdict = "not run"
    topo = topology(ckt, spec)
    results = {}
    # errors: parts the tool could not run (a DC operating point ngspice did not find):
    # stated in the report as not run, and the run's exit status is 2
    base = {"topo": topo, "lvs_verdict": verdict, "lim": lim, "notes": notes, "vce": {}, "errors": []}
    if not topo.hbts:
        note = "no HBT in the cell: the CML checks do not apply"
        results = {r: ([], [note] if r == "CML.pair" else []) for r in ("CML.pair", "CML.bias", "CML.headroom", "CML.tie", "CML.em")}
        return {**base, "results": results, "times": {"total": time.monotonic() - t0}}
    # values the checks need: a bias voltage for every bias pin, a supply, a tail current
    need = required_bias(topo, spec)
    if need:
        n, srcs = need[0]
        raise InputError(f"no bias voltage for net {n} (base of {', '.join(srcs)}): give --bias {n}=<volts> "
                         f"or bias: {{{n}: ...}} in a spec")
    if _supply_value(spec) is None:
        raise InputError(f"no supply voltage: give --supply {main_supply(spec)[0]}=<volts> or supply: in a spec")
    analytic, why_not = True, ""
    try:
        spec_tail_current(spec)
    except InputError:
        i, how = estimate_tail_current(topo, spec, lim)
        if i is None:
            analytic, why_not = False, how
            i, how = 0.5e-3, "not known: 0.5 mA assumed for the VBE and the bench's default output load only"
        spec = dict(spec, tail_current=i)
        notes.append(f"tail current {i * 1e3:.3g} mA: {how}")
    if (spec or {}).get("swing") is None and (spec or {}).get("swing_single_ended") is None:
        rl = [_res_ohm(r) for rs in topo.loads.values() for r in rs]
        if rl:
            sw, how = spec_tail_current(spec) * min(rl), f"load {min(rl):.0f} ohm x tail current"
        else:
            sw, how = 0.3, "default (no load in the cell); set swing: in a spec"
        spec = dict(spec, swing=sw)
        notes.append(f"swing {sw * 1e3:.0f} mV: {how}")
    t = time.monotonic()
    if (spec or {}).get("kind") == "bias":
        return _audit_bias_cell(cell, gds, spec, lim, topo, ckt, ports, layout, do_sim,
                                out_dir, times, t0, verdict)
    results["CML.pair"] = check_pair(topo, ld, lim)
    frame_cell = layout and is_frame_cell(ld)
    results["CML.bias"] = check_bias(topo, spec, gds if frame_cell else None, cell, lim)
    if layout and not frame_cell:
        results["CML.bias"][1].append("rail bands not checked: the layout does not follow the library's frame "
                                      "(no prBoundary 189/4 of the 7.56 um cell height)")
    times["pair+bias"] = time.monotonic() - t
    t = time.monotonic()
    bias_blocked = [i for i in results["CML.bias"][0] if i.text.startswith("bias on")]
    if bias_blocked:
        results["CML.headroom"] = ([], ["not checked: the bias net is a supply net (CML.bias); "
                                        "no operating point is meaningful"], [])
        results["CML.em"] = ([], ["not checked: the bias net is a supply net (CML.bias)"])
    else:
        ng, why = None, ""
        try:
            plan = bench_plan(topo, spec, ports, lim)
            if "vcc" not in plan["conn"].values():
                raise InputError(f"no pin of the cell is on the supply {main_supply(spec)[0]} "
                                 f"(pins: {', '.join(ports) or 'none'}): nothing powers the cell in a bench")
            # the bench's subcircuit has a name of its own: a cell may be named like a
            # device model (the kit's test case npn13G2), which ngspice would then redefine
            text, bports, names, hbts = bench_netlist(ckt, BENCH_SUBCKT, ports, [k for k, _ in plan["extra"]])
            loose = sorted(ckt.nname(k) for k in {n for d in ckt.devs for t, n in d.nets.items() if t == "S"}
                           if k not in ckt.pins and all(t == "S" for d in ckt.devs for t, n in d.nets.items() if n == k))
            if loose:
                plan["notes"].append(f"substrate net(s) {', '.join(loose)} reach no tie in the cell: the bench ties "
                                     f"them to ground")
            ng = (text, BENCH_SUBCKT, (bports, names, hbts, plan))
        except InputError as e:
            # a layout whose netlist lacks a pin (an open the kit's LVS reports)
            # cannot be simulated; the analytic part still runs
            why = f"DC operating point not run: {e}"
        hr = check_headroom(topo, spec, lim, ng, out_dir / "op", do_sim, analytic, why_not)
        results["CML.headroom"] = hr[:3]
        base["vce"] = hr[3]
        base["errors"] += [f"CML.headroom: {e}" for e in hr[4]]
        if why:
            info = results["CML.headroom"][1]
            info[:] = [x for x in info if not x.startswith("no DC operating point")] + [why]
        times["headroom"] = time.monotonic() - t
        t = time.monotonic()
        results["CML.em"] = _em_result(em_bench(ng, ckt) if ng else None, spec, out_dir, do_sim, why, base)
        times["em"] = time.monotonic() - t
    times.setdefault("headroom", time.monotonic() - t)
    t = time.monotonic()
    if layout and substrate_outside:
        results["CML.tie"] = ([], ["not run: the substrate is tied outside the cell (--substrate-outside); "
                                   "the cell that instantiates it must tie it near every HBT"])
    elif layout:
        ti, tinfo, tdb = check_tie(topo, gds, cell, lim, out_dir)
        results["CML.tie"] = (ti, tinfo)
    else:
        results["CML.tie"] = ([], ["not checked: no layout"])
    times["tie deck"] = time.monotonic() - t
    times["total"] = time.monotonic() - t0
    return {**base, "results": results, "times": times, "spec": spec}


def _audit_bias_cell(cell, gds, spec, lim, topo, ckt, ports, layout, do_sim,
                     out_dir, times, t0, verdict):
    """A bias cell (spec kind: bias) makes VB and has no pair, no bias input and no
    logic state: CML.em runs its DC grid while it feeds its rated load (VCE window,
    current limits of its own devices), CML.tie ties its HBTs. pair-audit bias
    (tests/test_bias.py) holds the tail current it sets."""
    results = {"CML.pair": ([], ["a bias cell: no differential pair"]),
               "CML.bias": ([], ["a bias cell: it makes VB (pair-audit bias: tail current over the grid)"]),
               "CML.headroom": ([], ["a bias cell: its VCE window is checked by CML.em at every point"])}
    t = time.monotonic()
    ng, why = None, ""
    try:
        text, bports, names, hbts = bench_netlist(ckt, BENCH_SUBCKT, ports)
        ng = em_bench((text, BENCH_SUBCKT, (bports, names, hbts, {})), ckt)
    except InputError as e:
        why = f"DC operating point not run: {e}"
    errors = []
    results["CML.em"] = _em_result(ng, spec, out_dir, do_sim, why, {"errors": errors})
    if why and do_sim:
        results["CML.em"][0].append(Item("CML.em", why, [], []))
    times["em"] = time.monotonic() - t
    t = time.monotonic()
    if layout:
        ti, tinfo, tdb = check_tie(topo, gds, cell, lim, out_dir)
        results["CML.tie"] = (ti, tinfo)
    else:
        results["CML.tie"] = ([], ["not checked: no layout"])
    times["tie deck"] = time.monotonic() - t
    times["total"] = time.monotonic() - t0
    return {"topo": topo, "results": results, "times": times, "lvs_verdict": verdict, "lim": lim, "errors": errors}


def _em_result(ng, spec, out_dir, do_sim, why, base):
    """CML.em's (items, info) on the bench ng (em_bench's form); points with no operating
    point go to base["errors"]."""
    if not (do_sim and ng):
        return [], ["not checked: " + ("--no-sim" if not do_sim else why or "no netlist")]
    items, info, errs = _em.check(ng, spec, out_dir / "em")
    base["errors"] += [f"CML.em: {e}" for e in errs]
    return items, info


def to_section(cell, res, out_dir):
    from pair_audit.report import Finding, Marker, Section
    items = []
    notes = []
    for check, r in res["results"].items():
        items += r[0]
        notes += [f"{check}: {x}" for x in r[1]]
    topo = res["topo"]
    def pair_str(p):
        return p.a.name + "/" + p.b.name + (f" (degenerated: {'/'.join(r.name for r in p.degen.values())})" if p.degen else "")
    notes.insert(0, f"walk: {len(topo.hbts)} HBT(s), {len(topo.pairs)} pair(s) "
                    f"({', '.join(pair_str(p) for p in topo.pairs) or '-'}), tails "
                    f"{', '.join(q.name for q in topo.tails) or '-'}, followers {', '.join(q.name for q in topo.efs) or '-'}"
                    f", follower sources {', '.join(q.name for q in topo.ef_sources) or '-'}"
                    f", mirrors {', '.join(m.ref.name + ' on ' + topo.ckt.nname(m.net) for m in topo.mirrors) or '-'}"
                    f", bias nets {', '.join(topo.ckt.nname(k) for k in topo.bias_nets) or '-'}"
                    f"; kit LVS {res['lvs_verdict']}")
    for i, n in enumerate(res.get("notes", [])):
        notes.insert(1 + i, f"input: {n}")
    vce = res.get("vce") or {}
    if vce:
        devs = sorted({d for v in vce.values() for d in v})
        fmt = lambda v: "off" if v is None else f"{v:.2f}"
        notes.append("VCE table (V, min over conducting states .. max; device names as in the LVS netlist): "
                     + "; ".join(f"{d}: " + ", ".join(f"{c} {fmt(vce[c][d][0])}..{vce[c][d][1]:.2f}"
                                                      for c in vce if d in vce[c]) for d in devs))
        Path(out_dir).mkdir(parents=True, exist_ok=True)
        (Path(out_dir) / "vce.json").write_text(json.dumps(vce, indent=1) + "\n")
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
                                set="cml", count=len(its), markers=markers, source="pair_audit/checks/cml.py"
                                if rule != "CML.tie" else "decks/cml.drc",
                                extra={"items": [{"text": i.text, "names": i.names} for i in its]}))
    n = sum(f.count for f in findings)
    # parts that did not run are named in the headline too (never a silent skip)
    skipped = [check + (" (analytic)" if "analytic" in x else " (DC operating point)" if "DC operating point" in x else "")
               for check, r in res["results"].items() for x in r[1]
               if x.startswith(("not run", "not checked", "analytic headroom not run", "DC operating point not run"))
               and "no layout" not in x]
    head = f"{n} violation(s)" if n else "all CML checks pass"
    if skipped:
        head += "; not run: " + ", ".join(dict.fromkeys(skipped)) + " (see notes)"
    sec = Section(check="cml", title="CML checks (pair, bias, headroom, tie)",
                  source="pair_audit/checks/cml.py + decks/cml.drc, limits pair_audit/checks/cml_limits.yaml",
                  headline=head,
                  summary={"violations": n, **{r: sum(1 for i in items if i.rule == r) for r in ALL_RULES}},
                  findings=findings, notes=notes, time_s=res["times"]["total"],
                  files={**({"tie lyrdb": "cml/cml_tie.lyrdb"} if (Path(out_dir) / "cml_tie.lyrdb").is_file() else {}),
                         **({"vce table": "cml/vce.json"} if vce else {})})
    if not topo.hbts:
        # nothing was checked: say so instead of "all CML checks pass"
        sec.status, sec.headline = "n/a", "not applicable: no HBT in the cell"
    # a part the tool could not run (no DC operating point): the section is an error
    # (`pair-audit all`, the shuttle summary and `pair-audit cml` exit 2), never a finding
    sec.error = "; ".join(res.get("errors", []))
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
    from pair_audit.checks.lvs import add_kit_arguments
    from pair_audit.runs import add_input_arguments
    add_input_arguments(p, "cml", jobs_help="cells checked in parallel (each runs its corners in parallel too)")
    p.add_argument("--spec", help="spec.yaml (default for a project cell: cells/<cell>/spec.yaml; without one, "
                                  "give --supply and the bias voltages)")
    p.add_argument("--spec-override", help="YAML merged over the spec (test cases)")
    p.add_argument("--supply", action="append", default=[], metavar="NET=V[:VSLOW[:VFAST]]",
                   help="a supply's voltage (typ, optionally the slow corners' value and the top of its range, "
                        "the fast corner's; without it no fast corner is run), e.g. --supply VCC=3.3:3.0; "
                        "NET=0 names a ground; overrides the spec; repeatable")
    p.add_argument("--bias", action="append", default=[], metavar="NET=V[:VSLOW]",
                   help="a bias net's voltage, also for a net that is no pin (the DC bench applies it there); "
                        "overrides the spec; repeatable")
    p.add_argument("--tail-current", metavar="A", help="tail current in A (default: the spec's, else worked out "
                                                         "from a bias voltage or a current mirror)")
    p.add_argument("--output-load", metavar="OHM", help="load the DC bench puts on an output with none in the cell "
                                                         "(default: the spec's output_load, else swing / tail current)")
    p.add_argument("--no-layout", action="store_true",
                   help="walk the schematic only (hand-netlist cases; no GDS, give --cell and --schematic): "
                        "no pair layout, rail bands or ties")
    p.add_argument("--no-sim", action="store_true", help="skip the DC operating points")
    p.add_argument("--json", action="store_true", help="print the findings as JSON (and nothing else on stdout)")
    add_kit_arguments(p)


def _volts(opt, raw, most=2):
    """NET=V[:VSLOW[:VFAST]] -> (net, typ, slow, fast or None); most: values allowed."""
    net, eq, val = raw.partition("=")
    try:
        parts = [_num(x) for x in val.split(":")] if eq and val else []
    except Exception:
        parts = []
    if not net or not parts or len(parts) > most:
        form = "NET=VOLTS, NET=VOLTS:VOLTS_SLOW or NET=VOLTS:VOLTS_SLOW:VOLTS_FAST" if most > 2 else \
            "NET=VOLTS or NET=VOLTS:VOLTS_SLOW"
        raise InputError(f"--{opt} {raw}: expected {form} (e.g. --{opt} VCC=3.3:3.0)")
    return net, parts[0], parts[min(1, len(parts) - 1)], (parts[2] if len(parts) > 2 else None)


def apply_options(spec, args):
    """The spec with the command line's values over it; returns (spec, notes)."""
    spec = dict(spec or {})
    notes = []
    if args.supply:
        sup = dict(spec.get("supply") or {})
        for raw in args.supply:
            net, typ, slow, fast = _volts("supply", raw, 3)
            sup = {k: v for k, v in sup.items() if str(k).upper() != net.upper()}
            sup[net] = ({"nominal": typ, "slow": slow, **({"fast": fast} if fast is not None else {})}
                        if typ else 0.0)
            notes.append(f"supply {net} {typ:g} V" + (f" (slow corners {slow:g} V)" if slow != typ else
                                                      " at every corner" if fast is None else "")
                         + (f" (fast corner {fast:g} V)" if fast is not None else "") + ": --supply")
        spec["supply"] = sup
        name, entry = main_supply(spec)
        if isinstance(entry, dict) and any(r.partition("=")[0].upper() == name.upper() for r in args.supply):
            corners = {k: dict(v or {}) for k, v in (spec.get("corners") or {}).items()}
            for c in set(corners) | {"typ", "slow", "cold"}:
                if c == "fast":
                    # the top of the supply: --supply's fast value; without one the command
                    # line's supply states no top, so the spec's fast supply goes too (no fast corner)
                    if entry.get("fast") is not None:
                        corners[c]["vcc"] = entry["fast"]
                    else:
                        corners[c].pop("vcc", None)
                    continue
                corners.setdefault(c, {})["vcc"] = entry["nominal"] if c == "typ" else entry["slow"]
            spec["corners"] = corners
    if args.bias:
        b = dict(spec.get("bias") or {})
        for raw in args.bias:
            net, typ, slow, _ = _volts("bias", raw)
            b = {k: v for k, v in b.items() if str(k).upper() != net.upper()}
            b[net] = typ if typ == slow else {"typ": typ, "nominal": typ, "slow": slow, "cold": slow}
            notes.append(f"bias {net} {typ:g} V" + (f" (slow corners {slow:g} V)" if slow != typ else "") + ": --bias")
        spec["bias"] = b
    for opt, key, unit in (("tail_current", "tail_current", "A"), ("output_load", "output_load", "ohm")):
        v = getattr(args, opt, None)
        if v is not None:
            try:
                spec[key] = _num(v)
            except Exception:
                raise InputError(f"--{opt.replace('_', '-')} {v}: not a number ({unit})")
            notes.append(f"{key.replace('_', ' ')} {v} {unit}: --{opt.replace('_', '-')}")
    return spec, notes


def _spec_for(args, cell, cdl):
    """A cell's spec and the notes on where its values come from: --spec, a project
    cell's spec.yaml, or none (then --supply/--bias and what the netlist gives), with
    the command line's values over it. A missing supply voltage is bad input."""
    notes = []
    if args.spec:
        spec = load_spec(args.spec)
    elif (CELLS_DIR / cell / "spec.yaml").is_file():
        spec = load_spec(CELLS_DIR / cell / "spec.yaml")
    else:
        spec = {}
        notes.append("no spec: supply, bias and currents from the command line or worked out from the netlist")
    if args.spec_override:
        spec = merge_spec(spec, load_spec(args.spec_override))
    spec, more = apply_options(spec, args)
    notes += more
    if _supply_value(spec) is None:
        from pair_audit.checks.lvs import cdl_subckts
        from pair_audit.library.sim import cdl_ports
        sub = next((x for x in cdl_subckts(cdl) if x.upper() == cell.upper()), cell)
        ports = cdl_ports(Path(cdl).read_text(), sub)
        sup, _ = rail_names(spec)
        net = next((p for p in ports if p.upper() in {x.upper() for x in sup}), "VCC")
        raise InputError(f"no supply voltage for {net}: give --supply {net}=<volts> (or a spec with supply:)")
    return spec, notes


def _na_section(cell, why):
    from pair_audit.report import Section
    return Section(check="cml", title="CML checks (pair, bias, headroom, tie)",
                   source="pair_audit/checks/cml.py + decks/cml.drc", status="n/a",
                   headline=f"not applicable: {why}", notes=[f"not run: {why}"])


def _check_one(t, cdl, spec, notes, run_dir, args, flags):
    """-> (section, items, report path, input notes, vce table, errors of the tool)."""
    from pair_audit import report
    from pair_audit.checks.fill import schematic_has_devices
    cdir = run_dir / t.key
    res = {}
    if not schematic_has_devices(cdl, t.cell):
        sec, items = _na_section(t.cell, "the schematic has no devices (see `pair-audit lvs`: connectivity "
                                         "check)"), []
    else:
        res = audit(t.cell, t.gds, cdl, spec, cdir / "cml", do_sim=not args.no_sim, layout=not args.no_layout,
                    kit_flags=flags, substrate_outside=args.substrate_outside, assumed=notes)
        sec, items = to_section(t.cell, res, cdir / "cml")
    report.add_section(cdir, t.cell, t.gds, sec)
    return sec, items, cdir / "report.md", res.get("notes", []), res.get("vce", {}), res.get("errors", [])


def run(args):
    import shutil
    from concurrent.futures import ThreadPoolExecutor
    from types import SimpleNamespace
    from pair_audit import report, runs
    from pair_audit.checks.lvs import check_environment, kit_flags, schematic_for
    check_environment()
    runs.check_jobs(args)
    if (args.spec or args.spec_override) and len(args.cell) > 1:
        raise InputError("--spec/--spec-override take one cell")
    flags = kit_flags(args)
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
            jobs.append((t, cdl, *_spec_for(args, t.cell, cdl)))
        except InputError as e:
            errors.append(str(e))
    if len(targets) == 1 and len(errors) == 1 and not jobs:
        raise InputError(errors[0])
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

    def one(j):
        try:
            return _check_one(*j, run_dir, args, flags)
        except InputError as e:
            # a value the checks need turned out missing only after the LVS (a bias net
            # found in the netlist): named, and that cell's part of the run removed
            shutil.rmtree(run_dir / j[0].key, ignore_errors=True)
            return e
    results = []
    with ThreadPoolExecutor(max(1, min(len(jobs), args.jobs // 2 or 1))) as ex:
        for (t, _, _, _), r in zip(jobs, ex.map(one, jobs)):
            if isinstance(r, InputError):
                errors.append(f"cell {t.cell}: {r}" if len(jobs) > 1 else str(r))
                continue
            sec, items, rep, notes, vce, errs = r
            results.append((t, sec, items, rep, vce))
            say(f"{t.cell}: {sec.headline}", flush=True)
            for i in items:
                say(f"  {i.rule}: {i.text}")
            for n in notes:
                say(f"  input: {n}")
            say(f"report: {rep}", flush=True)
            # a part the tool could not run (no DC operating point): its report stays,
            # saying so, and the run is an error of the tool, not a finding
            for e in errs:
                e = f"cell {t.cell}: {e}" if len(jobs) > 1 else e
                print(f"pair-audit cml: error: {e}", file=sys.stderr, flush=True)
                errors.append(e)
    if not results:
        # nothing finished: no half-written run folder is left behind
        shutil.rmtree(run_dir, ignore_errors=True)
        runs._open.pop(Path(run_dir), None)
        if len(errors) == 1:
            raise InputError(errors[0])
        for e in errors:
            print(f"pair-audit cml: error: {e}", file=sys.stderr)
        return 2
    report.write_summary(run_dir, errors, title="pair-audit cml summary", show_file=len(set(args.gds)) > 1)
    runs.close_run(run_dir, out_root)
    if args.json:
        out = [{"cell": t.cell, "status": sec.resolved_status(), "items": [vars(i) for i in items],
                "notes": sec.notes, "report": str(rep), "vce": vce} for t, sec, items, rep, vce in results]
        print(json.dumps(out[0] if len(out) == 1 else out, indent=1, default=str))
        return 2 if errors else (1 if any(r[2] for r in results) else 0)
    return runs.closing("cml", [sec.resolved_status() for _, sec, _, _, _ in results], errors, run_dir)


# ------------------------------------------------------------------------------- VBE measurement

def measure_vbe(corner, current, work=None):
    """VBE of npn13G2 (Nx=1, VCE ~1 V) at a corner of pair_audit.library.sim.CORNERS and a current."""
    from pair_audit.library.sim import CORNERS
    c = CORNERS[corner]
    work = Path(work or tempfile.mkdtemp(prefix="vbe-"))
    work.mkdir(parents=True, exist_ok=True)
    from pair_audit.library.sim import write_spiceinit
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
    from pair_audit.cli import main
    sys.exit(main(["cml", *sys.argv[1:]]))

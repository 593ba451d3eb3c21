"""CML.em: current limits and the VCE window at every corner and supply.

At every point of a grid (model corners typ/wcs/bcs x temperatures x supplies,
pair_audit/checks/em_limits.yaml) and every static input state, a DC operating point
of the cell's netlist (the kit LVS's extraction of the layout, as CML.headroom
uses it; the hand schematic with --no-layout) checks:

  - every resistor carries at most the kit's current density for its model
    times its drawn width (rppd 1.2 mA/um, rhigh 0.6 mA/um, rsil 2 mA/um:
    em_limits.yaml names the kit documents);
  - every HBT's collector current stays below the model's limit, 3 mA x Nx;
  - every HBT's VCE stays within vce_min..vce_max (0.3..1.6 V): the minimum
    while it conducts (collector current above ic_on of the tail current), the
    maximum in every state.

VB comes from the library's bias cell when the spec says so (bias: {VB:
{source: cml_bias_1}}): the bias cell's schematic is in the deck (it writes the
resistors as the pieces the layout draws; tests/test_bias.py holds its figures to
the cell's extraction), fed from the same VCC, so VB follows the supply and the
corner as it does on a block
(with one load instead of its rated 16, i.e. a little more current: the
conservative side). A spec with a fixed VB keeps that voltage everywhere.

Resistor currents are read from a 0 V source put in series with every
resistor of the converted netlist; collector currents from the VBIC's ic.
"""
import itertools
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pair_audit import CELLS_DIR
from pair_audit.checks import dcop
from pair_audit.kit import InputError

LIMITS_FILE = Path(__file__).with_name("em_limits.yaml")

RULE_TEXT = {
    "CML.em": "At every corner (hbt/res typ, wcs, bcs; -40, 25, 125 C) and supply of the library's range, "
              "every resistor carries at most the kit's current density for its model x its width, every "
              "HBT's collector current is below the model's limit (3 mA x Nx), and every HBT keeps "
              "vce_min <= VCE <= vce_max (limits and sources: pair_audit/checks/em_limits.yaml).",
}


def load_limits(path=LIMITS_FILE):
    import yaml
    return yaml.safe_load(Path(path).read_text())


def supplies(spec, lim):
    """The supplies of the grid. A spec with a supply range (min/max: every library
    cell, 3.0-3.6 V) gets em_limits.yaml's supplies within it plus its ends and
    nominal; a cell without one (a foreign layout checked with --supply VCC=3.3:3.0)
    gets the values it was given (nominal, slow, fast), not the library's range,
    which it was never designed for."""
    from pair_audit.checks.cml import _num, main_supply
    _, sup = main_supply(spec)
    if sup is None:
        return list(lim["vcc"])
    if not isinstance(sup, dict):
        return [float(_num(sup))]
    val = lambda k: float(_num(sup[k])) if sup.get(k) is not None else None
    if val("min") is not None or val("max") is not None:
        lo = val("min") if val("min") is not None else min(lim["vcc"])
        hi = val("max") if val("max") is not None else max(lim["vcc"])
        vs = [v for v in lim["vcc"] if lo - 1e-9 <= v <= hi + 1e-9] + [lo, hi]
        vs += [v for v in (val("nominal"), val("typ")) if v is not None]
    else:
        vs = [v for v in (val(k) for k in ("nominal", "typ", "slow", "fast")) if v is not None]
    from pair_audit.checks.cml import top_supply
    if top_supply(spec) is not None:
        vs.append(top_supply(spec))
    return sorted({round(v, 6) for v in vs}) or list(lim["vcc"])


def models_for(spec, lim):
    """The limits with the fast (bcs) models left out when the spec states no top of
    its supply range (cml.top_supply): bcs goes with the top of the range, which a
    foreign layout checked with --supply VCC=3.3:3.0 does not give."""
    from pair_audit.checks.cml import top_supply
    if top_supply(spec) is not None or "fast" not in lim["models"]:
        return lim
    return dict(lim, models={k: v for k, v in lim["models"].items() if k != "fast"})


def grid(lim, vccs=None):
    """[(name, hbt, res, temp, vcc)] of the check, model corners x temps x supplies."""
    out = []
    for m, (h, r) in lim["models"].items():
        for t in lim["temps"]:
            for v in (vccs if vccs is not None else lim["vcc"]):
                out.append((f"{m}/{t:g}C/{v:g}V", h, r, t, v))
    return out


def with_ammeters(ng_text, cname):
    """The converted subcircuit with a 0 V source in series with every resistor.
    Returns (text, {ammeter: (instance, model, w_um, l_um)})."""
    from pair_audit.library.sim import _si
    out, meters = [], {}
    for line in ng_text.splitlines():
        t = line.split()
        if t and t[0].upper().startswith("XR") and len(t) >= 5 and t[4].lower() in ("rppd", "rhigh", "rsil"):
            k = len(meters) + 1
            a = f"em_{k}"
            p = dict(x.split("=", 1) for x in t[5:] if "=" in x)
            um = lambda x: x * 1e6 if x < 1e-3 else x     # "0.5u" / "5e-07" / "0.5" (um)
            w, l = um(_si(p.get("w", "0"))), um(_si(p.get("l", "0")))
            mult = float(_si(p.get("m", "1")))
            meters[f"vam{k}"] = (t[0], t[4].lower(), w * mult, l)
            out.append(f"Vam{k} {t[1]} {a} 0")
            out.append(" ".join([t[0], a] + t[2:]))
        else:
            out.append(line)
    return "\n".join(out) + "\n", meters


def _bias_deck(spec):
    """(bias cell name or None, fixed VB or None) from the spec."""
    from pair_audit.library import bias
    b = (spec or {}).get("bias") or {}
    if not b:
        return None, None
    v = list(b.values())[0]
    if bias.is_source(v):
        return v["source"], None
    if isinstance(v, dict):
        v = v.get("nominal", v.get("typ"))
    from pair_audit.library.sim import _si
    return None, _si(v)


def run(ng, spec, work, lim=None):
    """ng: (ngspice subckt text, ports, cell name, hbt map) as cml.em_bench
    returns it. Returns ({point: {"res": {meter: I}, "hbt": {inst: [(ic, vce)...]}}}, meters, errors,
    notes): errors are points with no operating point (of the tool, not the circuit)."""
    from pair_audit.library.sim import to_ngspice, write_spiceinit
    from pair_audit.checks.cml import _pin_level, bias_name, cmos_inputs, mos_lib_lines, spec_swing
    lim = lim or load_limits()
    text, ports, cname, hmap = ng
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    # the default (Sparse 1.3) solver: with KLU, cml_and2_1's extracted netlist
    # with the bias cell fails 6 of 108 operating points (gmin and source stepping too)
    write_spiceinit(work, klu=False)
    sub, meters = with_ammeters(text, cname)
    bcell, vbfix = _bias_deck(spec)
    cells = sub
    is_bias = (spec or {}).get("kind") == "bias"
    load_lines = []
    if is_bias:
        # the bias cell itself: VB feeds its rated load (spec load: cell x serves),
        # the loads' inputs static (collector high / low levels)
        from pair_audit.library import bias
        bcell, vbfix = None, None
        ld = spec.get("load") or {}
        ltext, load_lines = bias.load_lines(ld.get("cell", "cml_buf_1"), int(ld.get("serves", 16)),
                                            vb="vbias", vcc="vcc", hi="vhi", lo="vlo")
        cells += ltext
        load_lines += ["Vhi vhi 0 3.3", "Vlo vlo 0 3.0"]
    else:
        from pair_audit.library import bias
        srcs = [v["source"] for v in ((spec or {}).get("bias") or {}).values() if bias.is_source(v)]
        for bc in dict.fromkeys(([bcell] if bcell else []) + srcs):
            bt, _ = to_ngspice((CELLS_DIR / bc / f"{bc}.cdl").read_text(), bc, ["VB", "VCC", "VSS"], f"{bc}.cdl")
            cells += bt
    (work / "cells.sp").write_text(cells)
    vb = "VB" if is_bias else (bias_name(spec) if (spec or {}).get("bias") else None)
    from pair_audit.checks.cml import second_supply
    sec = second_supply(spec, ports)
    conn = []
    for p in ports:
        pu = p.upper()
        if sec and p == sec[0]:
            conn.append("vdd")
        elif pu in ("VCC", "VDD"):
            conn.append("vcc")
        elif pu in ("VSS", "GND"):
            conn.append("0")
        elif vb and pu == vb.upper():
            conn.append("vbias")
        else:
            conn.append(p.lower())
    inputs = hmap["inputs"]
    cins = cmos_inputs(spec)
    states = list(itertools.product((0, 1), repeat=len(inputs) + len(cins)))
    swing = spec_swing(spec)
    probes = []
    for dev, cn, en, *_ in hmap["hbts"]:
        def node(n):
            if n == "0":
                return "0"
            for p, x in zip(ports, conn):
                if p.lower() == n.lower():
                    return x
            return f"xdut.{n}".lower()
        probes.append((dev, node(cn), node(en)))
    lim = models_for(spec, lim)
    pts = grid(lim, supplies(spec, lim))
    plan = hmap.get("plan") or {}
    if _needs_plan(plan, hmap, vb, cins):
        jobs, states = _plan_decks(plan, hmap, ports, cname, cells, spec, lim, pts, work, meters, swing)
    else:
        jobs = _legacy_decks(hmap, ports, conn, cname, cells, spec, lim, pts, work, meters, swing, states,
                             inputs, cins, probes, load_lines, sec, bcell, vbfix, vb, is_bias)

    num = r"([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)"

    def parse(log):
        """{(point, state): {"res": {meter: I}, "hbt": {dev: (ic, vce)}}} from a run's echo lines."""
        res = {}
        for mm in re.finditer(rf"EMR (\S+)\|(\d+) (\S+) {num}", log):
            res.setdefault((mm.group(1), int(mm.group(2))), {"res": {}, "hbt": {}})["res"][mm.group(3)] = \
                abs(float(mm.group(4)))
        for mm in re.finditer(rf"EMQ (\S+)\|(\d+) (\S+) {num} {num}", log):
            res.setdefault((mm.group(1), int(mm.group(2))), {"res": {}, "hbt": {}})["hbt"][mm.group(3)] = \
                (float(mm.group(4)), float(mm.group(5)))
        return res

    timeout = lim.get("timeout", 900)

    def one(job):
        """Run one deck; -> (corner, {(point, state): ...}, error)."""
        m, deck = job
        try:
            out, _ = dcop.ngspice(deck, timeout)    # the echo lines; ngspice's notes go to stderr
        except subprocess.TimeoutExpired:
            return m, {}, f"DC operating point not run at {m}: ngspice did not finish in {timeout} s"
        return m, parse(out), None

    got, errors = {}, []
    late = set()
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        for m, res, err in ex.map(one, jobs):
            if err:
                errors.append(err)
                late.add(m)
            got.update(res)
    expect = [p[0] for p in pts]
    ndev = len(probes) if probes else None

    def complete(r):
        return bool(r) and bool(r["hbt"]) and (ndev is None or len(r["hbt"]) == ndev)

    def key(tag):
        pt, si = tag.rsplit("|", 1)
        return pt, int(si)

    # An operating point ngspice's plain DC solve does not find is solved again,
    # alone in a fresh process (pair_audit/checks/dcop.py); points that converge
    # the first time keep their decks and numbers; the report names the re-solved ones.
    def again(job):
        m, deck = job
        tags = [next((l.split()[2] for l in block if l.startswith("echo EM")), None)
                for _, block in dcop.deck_ops(deck.read_text())[1]]
        miss = [i for i, tag in enumerate(tags) if tag and not complete(got.get(key(tag)))]
        found, left = dcop.resolve(deck, miss, lambda i, out: complete(parse(out).get(key(tags[i]))), timeout)
        return ({tags[i]: (meth, parse(out)[key(tags[i])]) for i, (meth, out) in found.items()},
                [(tags[i], deck) for i in left])
    notes, redone, unsolved = [], [], []
    rjobs = [j for j in jobs if j[0] not in late]
    with ThreadPoolExecutor(max_workers=len(rjobs) or 1) as ex:
        for found, left in ex.map(again, rjobs):
            for tag, (meth, r) in found.items():
                got[key(tag)] = r
                redone.append(f"{tag} ({meth})")
            unsolved += left
    if redone:
        notes.append(f"{len(redone)} operating point(s) ngspice's plain solve did not find, re-solved alone "
                     f"(pair_audit/checks/dcop.py): {', '.join(sorted(redone))}")
    out = {}
    for pt, si in [(pt, si) for pt in expect for si in range(len(states))]:   # the decks' order
        r = got.get((pt, si))
        if not complete(r):
            continue
        o = out.setdefault(pt, {"res": {}, "hbt": {}})
        for a, v in r["res"].items():
            o["res"].setdefault(a, []).append(v)
        for dev, v in r["hbt"].items():
            o["hbt"].setdefault(dev, []).append(v)
    missing = [p for p in expect if p not in out or len(next(iter(out[p]["hbt"].values()), [])) != len(states)]
    if unsolved:
        tag, deck = unsolved[0]
        pt, si = key(tag)
        errors.append(f"DC operating point not run at {len(missing)} of {len(expect)} points, first {pt} input "
                      f"state {si}: ngspice found no operating point ({dcop.TRIED}); see {deck.with_suffix('.log')}")
    return out, meters, errors, notes


def _legacy_decks(hmap, ports, conn, cname, cells, spec, lim, pts, work, meters, swing, states,
                  inputs, cins, probes, load_lines, sec, bcell, vbfix, vb, is_bias):
    """The decks of a cell without a DC bench plan (the bias cell feeding its rated
    load): ports by name (VCC, VSS, VB, X_P/X_N inputs at their spec levels)."""
    from pair_audit.checks.cml import _pin_level, mos_lib_lines
    jobs = []
    for m, (h, r) in lim["models"].items():
        lines = [f"* pair-audit CML.em: {cname}, models {h}/{r}", f".lib cornerHBT.lib {h}", f".lib cornerRES.lib {r}",
                 *mos_lib_lines(cells, lim.get("mos", {}).get(m, "mos_tt")),
                 ".include cells.sp", "Vvcc vcc 0 3.3", f"Xdut {' '.join(conn)} {cname}"]
        lines += load_lines
        if sec:
            lines.append(f"Vvdd vdd 0 {sec[1]}")
        if bcell:
            lines.append(f"Xbias vbias vcc 0 {bcell}")
        elif vb and not is_bias:
            lines.append(f"Vvbias vbias 0 {vbfix}")
        for i in inputs:
            lines += [f"Vin_{i.lower()}_p {i.lower()}_p 0 0", f"Vin_{i.lower()}_n {i.lower()}_n 0 0"]
        for i in cins:
            lines.append(f"Vcin_{i.lower()} {i.lower()} 0 0")
        # rshunt: 1 Tohm from every node to ground (pA at 3.6 V) lets the DC solution
        # converge where the two-level cells' follower-level inputs meet 125 C after -40 C
        # (measured: cml_xor2_1 at slow/125C/3V failed without it)
        ctl = [".control", "option numdgt=7", "option rshunt=1e12"]
        for name, _, _, t, v in [p for p in pts if p[1] == h and p[2] == r]:
            vbe = lim["vbe_by_temp"][t]
            ctl += [f"option temp={t}", f"alter vvcc dc={v}"]
            if is_bias:
                ctl += [f"alter vhi dc={v}", f"alter vlo dc={v - swing}"]
            for si, st in enumerate(states):
                for i, b in zip(inputs, st):
                    hi = v - (_pin_level(spec, f"{i}_P") or 0) * vbe
                    ctl += [f"alter vin_{i.lower()}_p dc={hi if b else hi - swing}",
                            f"alter vin_{i.lower()}_n dc={hi - swing if b else hi}"]
                for (i, vdd), b in zip(cins.items(), st[len(inputs):]):
                    ctl.append(f"alter vcin_{i.lower()} dc={vdd if b else 0}")
                ctl += _op_lines(f"{name}|{si}", meters, probes)
        jobs.append((m, _write_deck(work / f"em_{m}.cir", lines, ctl)))

    return jobs


def check(ng, spec, work, names=None, lim=None, itail=None):
    """Items (cml.Item, rule CML.em), info lines and errors of the tool (points whose
    operating point ngspice did not find: stated as not run, never a finding).
    names: {instance: schematic name}."""
    from pair_audit.checks.cml import Item, spec_tail_current
    lim = lim or load_limits()
    if ng is None:
        return [], ["not checked: no netlist to simulate"], []
    names = names or ng[3].get("names") or {}
    res, meters, errors, notes = run(ng, spec, work, lim)
    items = []
    itail = itail or spec_tail_current(spec)
    ion = lim["ic_on"] * itail
    vmin, vmax = lim["vce_min"], lim["vce_max"]
    worst_r, worst_q = {}, {}
    hbt_nx = {}
    for line in ng[0].splitlines():
        t = line.split()
        if t and t[0].upper().startswith("XQ"):
            nx = next((int(float(x.split("=")[1])) for x in t if x.lower().startswith("nx=")), 1)
            hbt_nx[t[0]] = nx
    for pt, r in res.items():
        for a, vals in r["res"].items():
            inst, model, w, l = meters[a]
            jmax = lim["resistor_density_mA_per_um"][model]
            imax = jmax * w * 1e-3
            i = max(vals)
            nm = names.get(inst, inst)
            if nm not in worst_r or i / imax > worst_r[nm][0]:
                worst_r[nm] = (i / imax, i, imax, pt, model, w)
        for dev, vals in r["hbt"].items():
            nm = names.get(dev, dev)
            icmax = lim["ic_max_per_nx"] * hbt_nx.get(dev, 1)
            ic = max(v[0] for v in vals)
            on = [v[1] for v in vals if v[0] > ion]
            lo = min(on) if on else None
            hi = max(v[1] for v in vals)
            w = worst_q.setdefault(nm, {"ic": (0, None), "lo": (None, None), "hi": (None, None), "icmax": icmax})
            if ic > w["ic"][0]:
                w["ic"] = (ic, pt)
            if lo is not None and (w["lo"][0] is None or lo < w["lo"][0]):
                w["lo"] = (lo, pt)
            if w["hi"][0] is None or hi > w["hi"][0]:
                w["hi"] = (hi, pt)
    for nm, (ratio, i, imax, pt, model, w) in sorted(worst_r.items()):
        if ratio > 1 + 1e-9:
            items.append(Item("CML.em", f"{nm}: {model} w={w:g} um carries {i * 1e3:.3f} mA at {pt} > "
                                        f"{imax * 1e3:.3f} mA ({lim['resistor_density_mA_per_um'][model]} mA/um x {w:g} um)",
                              [], [nm]))
    for nm, w in sorted(worst_q.items()):
        if w["ic"][0] > w["icmax"]:
            items.append(Item("CML.em", f"{nm}: collector current {w['ic'][0] * 1e3:.3f} mA at {w['ic'][1]} > "
                                        f"{w['icmax'] * 1e3:.1f} mA", [], [nm]))
        if w["lo"][0] is not None and w["lo"][0] < vmin:
            items.append(Item("CML.em", f"{nm}: VCE {w['lo'][0]:.3f} V < {vmin} V at {w['lo'][1]} (saturated)", [], [nm]))
        if w["hi"][0] is not None and w["hi"][0] > vmax:
            items.append(Item("CML.em", f"{nm}: VCE {w['hi'][0]:.3f} V > {vmax} V at {w['hi'][1]} (over-voltage)", [], [nm]))
    if (spec or {}).get("kind") == "bias":
        ld = spec.get("load") or {}
        src = f"this bias cell feeding {ld.get('serves', 16)} x {ld.get('cell', 'cml_buf_1')} (static inputs)"
    elif not (spec or {}).get("bias"):
        src = "none given (the cell biases itself)"
    else:
        src = "from " + _bias_deck(spec)[0] if _bias_deck(spec)[0] else "fixed"
    from pair_audit.checks.cml import bias_name, cmos_inputs
    plan = ng[3].get("plan") or {}
    vb = bias_name(spec) if (spec or {}).get("bias") and (spec or {}).get("kind") != "bias" else None
    nin = len(plan["inputs"]) + len(plan.get("cmos", [])) if _needs_plan(plan, ng[3], vb, cmos_inputs(spec)) else \
        len(ng[3]["inputs"]) + len(cmos_inputs(spec))
    vccs = "/".join(f"{v:g}" for v in supplies(spec, lim))
    info = [f"{len(res)} points x {2 ** nin} input states; VB {src}; supplies {vccs} V"] + errors + notes
    if models_for(spec, lim) is not lim:
        from pair_audit.checks.cml import NO_FAST
        info.append(NO_FAST)
    info += [f"{nm}: {r[1] * 1e3:.3f} of {r[2] * 1e3:.3f} mA ({100 * r[0]:.0f} %) at {r[3]}" for nm, r in sorted(worst_r.items())]
    info += [f"{nm}: Ic max {w['ic'][0] * 1e3:.3f} mA, VCE "
             + ("off" if w["lo"][0] is None else f"{w['lo'][0]:.2f}") + f"..{w['hi'][0]:.2f} V" for nm, w in sorted(worst_q.items())]
    return items, info, errors


def _fixed_bias(v, vcc, spec):
    """A fixed bias entry's voltage at a grid supply: its slow value at or below the
    spec's slow supply (--bias VB=1.75:1.70), else its nominal / typ value."""
    from pair_audit.checks.cml import _num, main_supply
    from pair_audit.library.sim import _si
    if not isinstance(v, dict):
        return _si(v)
    _, sup = main_supply(spec)
    slow = _num(sup.get("slow", sup.get("min"))) if isinstance(sup, dict) and \
        sup.get("slow", sup.get("min")) is not None else None
    if slow is not None and vcc <= slow + 1e-9 and v.get("slow") is not None:
        return _si(v["slow"])
    return _si(next(v[k] for k in ("nominal", "typ", "slow") if v.get(k) is not None))


def _needs_plan(plan, hmap, vb, cins):
    """Whether the cell must be driven by the DC bench's plan: the by-name decks
    (X_P/X_N inputs, one bias pin VB: the library's cells, kept as issue 17 measured
    them) would leave one of its inputs open (a foreign layout's INP/INN) or miss a
    bias (one on a net that is no pin, or a second one)."""
    if not plan.get("conn"):
        return False
    named = {f"{i}_{s}".upper() for i in hmap["inputs"] for s in "PN"} | {str(c).upper() for c in cins}
    pins = {p.upper() for g in plan.get("inputs", []) for p, _ in g} | {p.upper() for p, _, _ in plan.get("cmos", [])}
    biases = {n.upper() for n, _ in plan.get("bias", [])}
    return bool(plan.get("extra")) or not pins <= named or not biases <= ({vb.upper()} if vb else set())


def _plan_decks(plan, hmap, ports, cname, cells, spec, lim, pts, work, meters, swing):
    """The decks of a cell as the DC operating-point bench drives it (cml.bench_plan):
    every bias the spec or --bias gives (a bias cell's VB fed from the same VCC, also
    on a net that is no pin), the input groups at their levels (differential pairs
    complementary, whatever their names), kit CMOS inputs at 0 V / VDD, the bench's
    loads on outputs with none in the cell. Returns (jobs, states)."""
    from pair_audit.library import bias
    from pair_audit.checks.cml import mos_lib_lines
    conn = dict(plan["conn"])
    extra_nodes = [node for _, node in plan.get("extra", [])]
    port_nodes = [conn.get(p) for p in ports[:len(ports) - len(extra_nodes)]] + extra_nodes
    sub_ports = {p.lower(): n for p, n in zip(ports, port_nodes)}
    bspec = (spec or {}).get("bias") or {}
    bentry = {}
    for n, node in plan.get("bias", []):
        bentry[node] = next((v for k, v in bspec.items() if str(k).upper() == n.upper()), None)
    groups = plan.get("inputs", [])
    cins = plan.get("cmos", [])
    states = list(itertools.product((0, 1), repeat=len(groups) + len(cins)))
    probes = []
    for dev, cn, en, *_ in hmap["hbts"]:
        node = lambda n: "0" if n == "0" else sub_ports.get(n.lower(), f"xdut.{n}".lower())
        probes.append((dev, node(cn), node(en)))
    jobs = []
    for m, (h, r) in lim["models"].items():
        lines = [f"* pair-audit CML.em: {cname}, models {h}/{r} (DC bench plan)", f".lib cornerHBT.lib {h}",
                 f".lib cornerRES.lib {r}", *mos_lib_lines(cells, lim.get("mos", {}).get(m, "mos_tt")),
                 ".include cells.sp", "Vvcc vcc 0 3.3", f"Xdut {' '.join(port_nodes)} {cname}"]
        if plan.get("vdd") is not None:
            lines.append(f"Vvdd vdd 0 {plan['vdd']}")
        fixed = []
        for node, v in bentry.items():
            if bias.is_source(v):
                lines.append(f"Xbias_{node} {node} vcc 0 {v['source']}")
            elif v is not None:
                lines.append(f"V{node} {node} 0 {_fixed_bias(v, 3.3, spec)}")
                fixed.append((node, v))
        lines += plan.get("loads", [])
        for g in groups:
            for p, _ in g:
                lines.append(f"Vin_{p.lower()} {conn[p]} 0 0")
        for p, node, _ in cins:
            lines.append(f"Vcin_{p.lower()} {node} 0 0")
        ctl = [".control", "option numdgt=7", "option rshunt=1e12"]
        for name, _, _, t, v in [p for p in pts if p[1] == h and p[2] == r]:
            vbe = lim["vbe_by_temp"][t]
            ctl += [f"option temp={t}", f"alter vvcc dc={v}"]
            ctl += [f"alter v{node} dc={_fixed_bias(b, v, spec)}" for node, b in fixed]
            for si, st in enumerate(states):
                for g, b in zip(groups, st):
                    for j, (p, lvl) in enumerate(g):
                        hi = v - (lvl or 0) * vbe
                        on = b if j == 0 else 1 - b
                        ctl.append(f"alter vin_{p.lower()} dc={hi if on else hi - swing}")
                for (p, _, vdd), b in zip(cins, st[len(groups):]):
                    ctl.append(f"alter vcin_{p.lower()} dc={vdd if b else 0}")
                ctl += _op_lines(f"{name}|{si}", meters, probes)
        jobs.append((m, _write_deck(work / f"em_{m}.cir", lines, ctl)))
    return jobs, states


def _op_lines(tag, meters, probes):
    """ngspice control lines: one operating point, then every resistor meter's
    current (EMR) and every HBT's Ic and VCE (EMQ), tagged for read-back."""
    out = ["op"]
    for a in meters:
        out += [f"let em_i = i(v.xdut.{a})", f"echo EMR {tag} {a} $&em_i"]
    for dev, cn, en in probes:
        vc = f"v({cn})" if cn != "0" else "0"
        ve = f"v({en})" if en != "0" else "0"
        out += [f"let em_vce = {vc} - {ve}",
                f"let em_ic = @q.xdut.{dev.lower()}.qnpn13g2[ic]",
                f"echo EMQ {tag} {dev} $&em_ic $&em_vce"]
    return out


def _write_deck(path, lines, ctl):
    path.write_text("\n".join(lines + ctl + ["quit", ".endc", ".end", ""]))
    return path

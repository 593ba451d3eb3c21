"""CML.em: current limits and the VCE window at every corner and supply.

At every point of a grid (model corners typ/wcs/bcs x temperatures x supplies,
pair_audit/em_limits.yaml) and every static input state, a DC operating point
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
{source: cml_bias_1}}): the bias cell's schematic is in the deck, fed from the
same VCC, so VB follows the supply and the corner as it does on a block
(with one load instead of its rated 16, i.e. a little more current: the
conservative side). A spec with a fixed VB keeps that voltage everywhere.

Resistor currents are read from a 0 V source put in series with every
resistor of the converted netlist; collector currents from the VBIC's ic.
"""
import itertools
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import CELLS_DIR
from .kit import InputError, pdk_root

LIMITS_FILE = Path(__file__).with_name("em_limits.yaml")

RULE_TEXT = {
    "CML.em": "At every corner (hbt/res typ, wcs, bcs; -40, 25, 125 C) and supply of the library's range, "
              "every resistor carries at most the kit's current density for its model x its width, every "
              "HBT's collector current is below the model's limit (3 mA x Nx), and every HBT keeps "
              "vce_min <= VCE <= vce_max (limits and sources: pair_audit/em_limits.yaml).",
}


def load_limits(path=LIMITS_FILE):
    import yaml
    return yaml.safe_load(Path(path).read_text())


def grid(lim):
    """[(name, hbt, res, temp, vcc)] of the check, model corners x temps x supplies."""
    out = []
    for m, (h, r) in lim["models"].items():
        for t in lim["temps"]:
            for v in lim["vcc"]:
                out.append((f"{m}/{t:g}C/{v:g}V", h, r, t, v))
    return out


def with_ammeters(ng_text, cname):
    """The converted subcircuit with a 0 V source in series with every resistor.
    Returns (text, {ammeter: (instance, model, w_um, l_um)})."""
    from .sim import _si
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
    from . import bias
    b = (spec or {}).get("bias") or {}
    if not b:
        return None, None
    v = list(b.values())[0]
    if bias.is_source(v):
        return v["source"], None
    if isinstance(v, dict):
        v = v.get("nominal", v.get("typ"))
    from .sim import _si
    return None, _si(v)


def run(ng, spec, work, lim=None):
    """ng: (ngspice subckt text, ports, cell name, hbt map) as cml.em_bench
    returns it. Returns ({point: {"res": {meter: I}, "hbt": {inst: [(ic, vce)...]}}}, meters, errors)."""
    from .sim import to_ngspice, write_spiceinit
    from .cml import _pin_level, bias_name, cmos_inputs, mos_lib_lines, spec_swing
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
        from . import bias
        bcell, vbfix = None, None
        ld = spec.get("load") or {}
        ltext, load_lines = bias.load_lines(ld.get("cell", "cml_buf_1"), int(ld.get("serves", 16)),
                                            vb="vbias", vcc="vcc", hi="vhi", lo="vlo")
        cells += ltext
        load_lines += ["Vhi vhi 0 3.3", "Vlo vlo 0 3.0"]
    elif bcell:
        bt, _ = to_ngspice((CELLS_DIR / bcell / f"{bcell}.cdl").read_text(), bcell, ["VB", "VCC", "VSS"], f"{bcell}.cdl")
        cells += bt
    (work / "cells.sp").write_text(cells)
    vb = "VB" if is_bias else (bias_name(spec) if (spec or {}).get("bias") else None)
    from .cml import second_supply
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
    pts = grid(lim)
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
                ctl.append("op")
                tag = f"{name}|{si}"
                for a in meters:
                    ctl.append(f"echo EMR {tag} {a} $&i(v.xdut.{a})")
                for dev, cn, en in probes:
                    vc = f"v({cn})" if cn != "0" else "0"
                    ve = f"v({en})" if en != "0" else "0"
                    ctl.append(f"let em_vce = {vc} - {ve}")
                    ctl.append(f"let em_ic = @q.xdut.{dev.lower()}.qnpn13g2[ic]")
                    ctl.append(f"echo EMQ {tag} {dev} $&em_ic $&em_vce")
        ctl += ["quit", ".endc", ".end", ""]
        deck = work / f"em_{m}.cir"
        deck.write_text("\n".join(lines + ctl))
        jobs.append((m, deck))

    num = r"([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)"

    def one(job):
        m, deck = job
        env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                                  env=env, timeout=lim.get("timeout", 900))
        except subprocess.TimeoutExpired:
            return m, {}, f"CML.em operating points ({m}) did not finish"
        (work / f"em_{m}.log").write_text("\n".join(l for l in (proc.stdout + proc.stderr).splitlines()
                                                     if "vmax" not in l.lower()))
        log = proc.stdout    # the echo lines; ngspice's notes go to stderr
        res = {}
        for mm in re.finditer(rf"EMR (\S+)\|(\d+) (\S+) {num}", log):
            res.setdefault(mm.group(1), {"res": {}, "hbt": {}})["res"].setdefault(mm.group(3), []).append(abs(float(mm.group(4))))
        for mm in re.finditer(rf"EMQ (\S+)\|(\d+) (\S+) {num} {num}", log):
            res.setdefault(mm.group(1), {"res": {}, "hbt": {}})["hbt"].setdefault(mm.group(3), []).append(
                (float(mm.group(4)), float(mm.group(5))))
        return m, res, None

    out, errors = {}, []
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        for m, res, err in ex.map(one, jobs):
            if err:
                errors.append(err)
            out.update(res)
    expect = [p[0] for p in pts]
    missing = [p for p in expect if p not in out or len(next(iter(out[p]["hbt"].values()), [])) != len(states)]
    if missing:
        errors.append(f"CML.em: operating point failed at {missing[0]} ({len(missing)} of {len(expect)} points; see {work})")
    return out, meters, errors


def check(ng, spec, work, names=None, lim=None, itail=None):
    """Items (cml.Item, rule CML.em) and info lines. names: {instance: schematic name}."""
    from .cml import Item, spec_tail_current
    lim = lim or load_limits()
    if ng is None:
        return [], ["not checked: no netlist to simulate"]
    names = names or ng[3].get("names") or {}
    res, meters, errors = run(ng, spec, work, lim)
    items = [Item("CML.em", e, [], []) for e in errors]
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
    else:
        src = "from " + _bias_deck(spec)[0] if _bias_deck(spec)[0] else "fixed"
    from .cml import cmos_inputs
    info = [f"{len(res)} points x {2 ** (len(ng[3]['inputs']) + len(cmos_inputs(spec)))} input states; VB {src}"]
    info += [f"{nm}: {r[1] * 1e3:.3f} of {r[2] * 1e3:.3f} mA ({100 * r[0]:.0f} %) at {r[3]}" for nm, r in sorted(worst_r.items())]
    info += [f"{nm}: Ic max {w['ic'][0] * 1e3:.3f} mA, VCE "
             + ("off" if w["lo"][0] is None else f"{w['lo'][0]:.2f}") + f"..{w['hi'][0]:.2f} V" for nm, w in sorted(worst_q.items())]
    return items, info

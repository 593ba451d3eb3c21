"""Liberty timing of the interface cells (spec kind: interface): cmos2cml_1 and cml2cmos_1.

They have one single-ended kit CMOS pin each (cmos2cml_1's input A, cml2cmos_1's
output Z), which the differential benches of pair_audit.library.liberty do not drive or
measure. This module characterises them the way liberty.py does the logic cells:

- netlist: klayout-pex 2.5D CC extraction of the cell's GDS (sim.extract), after
  the kit's run_lvs.py has matched the layout against the hand CDL. (kpex's own
  copy of the LVS keeps MOS fingers apart -- cml2cmos_1's PMOS are drawn as 16
  fingers, one ng=16 device in the schematic -- and reports a mismatch there;
  the kit's LVS combines them and matches, so its verdict is the one required.)
- two benches per cell and corner (the input starting low and high): 25
  copies, one per (input slew, output load), each with its own input ramp,
  switching from the operating point (history 'settled') and back SETTLE after
  that ramp ended (history 'after'); each delay and transition entry is the
  larger of the two histories (as liberty.py's benches; measured on
  cml2cmos_1 slow 20 ps / 5 fF: Z fall 616.97 ps settled, 520.59 after). A kit CMOS input ramps
  0 <-> VDD with 20-80 % of VDD = the slew (CMOS_SLEWS, the range of the kit's
  cells' outputs); a CML input is a differential ramp at collector levels (VCC,
  VCC - swing) with 20-80 % of the differential swing = the slew (liberty.SLEWS).
  Delay from the input's 50 % point to the output's: a CML output pair's
  differential zero crossing, a CMOS output's VDD / 2. Transition 20-80 % of the
  output's own swing. Loads: liberty.LOADS on each output pin.
- corners: liberty's typ / slow / fast (models, temperature, VCC), with VDD at the
  spec's nominal / min / max (1.2 / 1.08 / 1.32 V: the kit's typ / slow / fast
  Liberty voltages) and VB from the bias cell on the same corner.
- input capacitance: 1 GHz AC at the operating point, each input pin alone in
  each logic state, averaged; VB too. Leakage: static VCC and VDD currents.

Liberty: pg_pins VCC (primary_power, voltage VCC), VSS, and for a cell with a
VDD port (cml2cmos_1) VDD (primary_power, voltage_name VDD); the CMOS output Z's
related_power_pin is VDD. cmos2cml_1 has no VDD port (A drives a 3.3 V NMOS
gate only), so its A pin is related to VCC and takes the kit's levels: the cell
comment says so.
"""
import re
import shutil
from pathlib import Path

from pair_audit import CELLS_DIR
from pair_audit.kit import InputError
from pair_audit.library import sim as S

CMOS_SLEWS = [10.0, 20.0, 50.0, 100.0, 200.0]   # ps, 20-80 % of VDD
VDD_KEY = {"typ": "nominal", "slow": "min", "fast": "max", "cold": "min"}
SETTLE = {"cmos2cml_1": 500e-12, "cml2cmos_1": 2500e-12}   # s: each output edge settles within


def interface_cells():
    from pair_audit.library.cells import cell_kind
    return sorted(d.name for d in CELLS_DIR.iterdir()
                  if d.is_dir() and (d / "spec.yaml").is_file() and cell_kind(d.name) == "interface")


class Iface:
    """An interface cell's pins: one input and one output, each 'cmos' (single-ended,
    0 / VDD) or 'diff' (a pair X_P/X_N at CML levels)."""

    def __init__(self, name):
        import yaml
        self.name = name
        self.dir = CELLS_DIR / name
        self.cdl = self.dir / f"{name}.cdl"
        self.verilog = self.dir / f"{name}.v"
        self.spec = yaml.safe_load((self.dir / "spec.yaml").read_text()) or {}
        self.ports = S.cdl_ports(self.cdl.read_text(), name)
        vp = {p.upper(): d for p, d in S.verilog_ports(self.verilog.read_text(), name).items()}
        up = {p.upper(): p for p in self.ports}
        self.has_vdd = "VDD" in up
        sig = [p for p in self.ports if p.upper() not in ("VCC", "VSS", "VDD", "VB")]
        bases = {}
        for p in sig:
            m = re.fullmatch(r"(.+)_([PN])", p, re.I)
            b, kind = (m.group(1), "diff") if m and f"{m.group(1)}_P".upper() in up and f"{m.group(1)}_N".upper() in up \
                else (p, "cmos")
            bases[b] = (kind, vp.get((f"{b}_P" if kind == "diff" else b).upper()))
        ins = [(b, k) for b, (k, d) in bases.items() if d == "input"]
        outs = [(b, k) for b, (k, d) in bases.items() if d == "output"]
        if len(ins) != 1 or len(outs) != 1:
            raise InputError(f"{name}: an interface cell needs one input and one output (got {ins} / {outs})")
        (self.inp, self.in_kind), (self.out, self.out_kind) = ins[0], outs[0]
        if self.in_kind == self.out_kind:
            raise InputError(f"{name}: an interface cell turns CMOS into CML or back: {self.inp} and {self.out} are both {self.in_kind}")
        s = self.spec.get("swing_single_ended") or {}
        self.swing = float(s.get("nominal", 0.3)) if isinstance(s, dict) else float(s)

    def corner(self, corner):
        c = dict(S.CORNERS[corner])
        v = (self.spec.get("supply") or {}).get("VDD") or {}
        c["vdd"] = float(v.get(VDD_KEY[corner], v.get("nominal", 1.2))) if isinstance(v, dict) else float(v)
        from pair_audit.library import bias
        src = (((self.spec.get("bias") or {}).get("VB")) or {}).get("source", "cml_bias_1")
        c["vb"] = bias.vb(c, src)
        return c

    @property
    def in_slews(self):
        from pair_audit.library.liberty import SLEWS
        return CMOS_SLEWS if self.in_kind == "cmos" else SLEWS

    def in_pins(self):
        return [self.inp] if self.in_kind == "cmos" else [f"{self.inp}_P", f"{self.inp}_N"]


# --------------------------------------------------------------------------- netlist

def netlist(cell, work, gds=None):
    """(ngspice subcircuit text of the kpex extraction, info); the extraction's LVS
    (the kit's deck as kpex runs it, or with simplify: pair_audit.library.sim.extract) must match."""
    from pair_audit.library.cells import build_cell
    work = Path(work)
    if gds is None:
        gds = build_cell(cell.name, work / "gds")
    path, dt = S.extract(cell, gds, work / f"pex_{cell.name}")
    text, _ = S.to_ngspice(path.read_text(), cell.name, cell.ports, path.name)
    return text, {"pex_netlist": str(path), "extract_s": dt}


# --------------------------------------------------------------------------- benches

def _header(cell, corner, text, title):
    from pair_audit.checks.cml import mos_lib_lines
    c = cell.corner(corner)
    return c, [f"* pair-audit interface liberty: {title}, corner {corner}",
               f".lib cornerHBT.lib {c['hbt']}", f".lib cornerRES.lib {c['res']}",
               *mos_lib_lines(text, c["mos"]), ".include cell.sp", f".temp {c['temp']}",
               ".options method=gear reltol=1e-4",
               f"Vvcc vcc 0 {c['vcc']}", f"Vvdd vdd 0 {c['vdd']}", f"Vvb vb 0 {c['vb']:.6g}"]


def _levels(cell, c, kind):
    """(high, low) of a pin of that kind at corner c."""
    return (c["vdd"], 0.0) if kind == "cmos" else (c["vcc"], c["vcc"] - cell.swing)


def _inst(cell, k, conn, vcc="vcc", vdd="vdd"):
    nets = []
    for p in cell.ports:
        u = p.upper()
        nets.append(conn.get(p) or {"VCC": vcc, "VSS": "0", "VDD": vdd, "VB": "vb"}.get(u))
        if nets[-1] is None:
            raise InputError(f"bench: port {p} of {cell.name} left open")
    return f"X{k} {' '.join(nets)} {cell.name}"


def _write(d, text, lines):
    d = Path(d)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    S.write_spiceinit(d, klu=True)
    (d / "cell.sp").write_text(text)
    (d / "bench.cir").write_text("\n".join(lines))
    return d / "bench.cir"


def maxstep(cell):
    """ngspice's maximum time step for the cell's arc bench: SETTLE / 500, at
    least liberty.TRAN_MAXSTEP (cmos2cml_1 1 ps, cml2cmos_1 5 ps). Measured on
    cml2cmos_1 typ (delays 300-560 ps, transitions 67-173 ps), 5 ps against
    1 ps: every delay and transition within 0.29 % (0.27 ps), the bench 3.4 x
    faster; its 5.4 ns transient at 1 ps was the library's longest run."""
    from pair_audit.library.liberty import TRAN_MAXSTEP
    return max(TRAN_MAXSTEP, SETTLE.get(cell.name, 2000e-12) / 500)


def arc_bench(cell, corner, text, d, slews=None, loads=None, start=0):
    """25 copies (slew x load); the input starts at `start` (the operating
    point: history 'settled'), switches at t0 and back SETTLE after its own
    ramp ended (history 'after': the cell's output edge is complete by then,
    while its self-heating still remembers the first edge). The library runs
    start 0 and 1 and keeps the larger of the two histories. Returns (deck, meta)."""
    from pair_audit.library.liberty import LOADS, TRAN_STEP, _tf
    slews, loads = slews or cell.in_slews, loads or LOADS
    c, L = _header(cell, corner, text, f"{cell.name} {cell.inp}->{cell.out}, from {start}")
    hi, lo = _levels(cell, c, cell.in_kind)
    settle = SETTLE.get(cell.name, 2000e-12)
    t0 = 50e-12
    tstop = t0 + 2 * (_tf(max(slews)) + settle)
    v0, v1 = (hi, lo) if start else (lo, hi)
    inst, nodes = [], []
    for k, (s, cl) in enumerate((s, cl) for s in slews for cl in loads):
        tf = _tf(s)
        t1 = t0 + tf + settle
        conn = {}
        node = f"i{k}"
        pwl = lambda a, b: S._pwl([(0, a), (t0, a), (t0 + tf, b), (t1, b), (t1 + tf, a)])  # noqa: E731
        if cell.in_kind == "cmos":
            L.append(f"Vi{k} {node} 0 {pwl(v0, v1)}")
            conn[cell.inp] = node
        else:
            L.append(f"Vi{k}p {node}_p 0 {pwl(v0, v1)}")
            L.append(f"Vi{k}n {node}_n 0 {pwl(v1, v0)}")
            conn[f"{cell.inp}_P"], conn[f"{cell.inp}_N"] = f"{node}_p", f"{node}_n"
        out = f"o{k}"
        if cell.out_kind == "cmos":
            conn[cell.out] = out
            L.append(f"Cl{k} {out} 0 {cl:g}f")
            nodes.append(out)
        else:
            conn[f"{cell.out}_P"], conn[f"{cell.out}_N"] = f"{out}_p", f"{out}_n"
            L += [f"Cl{k}p {out}_p 0 {cl:g}f", f"Cl{k}n {out}_n 0 {cl:g}f"]
            nodes += [f"{out}_p", f"{out}_n"]
        L.append(_inst(cell, f"d{k}", conn))
        inst.append({"slew": s, "load": cl, "out": out,
                     "edges": [(t0, t1, t0 + tf / 2, "settled"), (t1, t1 + tf + settle, t1 + tf / 2, "after")]})
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"tran {TRAN_STEP:.4g} {tstop:.6g} 0 {maxstep(cell):.4g}",
          "wrdata waves.txt " + " ".join(f"v({n})" for n in nodes), "quit", ".endc", ".end", ""]
    return _write(d, text, L), {"inst": inst, "tstop": tstop, "start": start,
                                "vmid": c["vdd"] / 2, "out_kind": cell.out_kind}


def measure_arc(w, meta):
    """liberty.new_result() of the output: {'rise': {(slew, load): (delay ps, transition ps)},
    'fall': {...}, 'history': {edge: {history: {...}}}}."""
    from pair_audit.library.liberty import _edge, new_result, put_edge
    t = w["time"]
    res = new_result()
    for it in meta["inst"]:
        o = it["out"]
        if meta["out_kind"] == "cmos":
            y = [v - meta["vmid"] for v in w[f"v({o})"]]
        else:
            y = [a - b for a, b in zip(w[f"v({o}_p)"], w[f"v({o}_n)"])]
        for a, b, tin, hist in it["edges"]:
            e = _edge(t, y, a, b, tin)
            if e is None:
                continue
            dr, dl, tr = e
            put_edge(res, "rise" if dr > 0 else "fall", (it["slew"], it["load"]), (dl * 1e12, tr * 1e12), hist)
    return res


def cap_bench(cell, corner, text, d, freq=1e9):
    """Operating point and 1 GHz AC, one copy per (input pin, state) and one for VB,
    each on its own VCC and VDD sources (their currents are the static supply currents)."""
    c, L = _header(cell, corner, text, f"{cell.name} input capacitance and static current")
    hi, lo = _levels(cell, c, cell.in_kind)
    jobs = [(p, st) for p in cell.in_pins() for st in (0, 1)] + [("VB", 1)]
    prints = []
    for k, (pin, st) in enumerate(jobs):
        conn = {}
        if cell.in_kind == "cmos":
            v = {cell.inp: hi if st else lo}
        else:
            v = {f"{cell.inp}_P": hi if st else lo, f"{cell.inp}_N": lo if st else hi}
        for p, val in v.items():
            node = f"n{k}_{p.lower()}"
            L.append(f"Vs{k}{p} {node} 0 dc {val:.6g}{' ac 1' if p == pin else ''}")
            conn[p] = node
        outs = [cell.out] if cell.out_kind == "cmos" else [f"{cell.out}_P", f"{cell.out}_N"]
        for o in outs:
            conn[o] = f"n{k}_{o.lower()}"
        src = f"vs{k}{pin}".lower()
        if pin == "VB":
            L.append(f"Vs{k}VB n{k}_vb 0 dc {c['vb']:.6g} ac 1")
            conn["VB"] = f"n{k}_vb"
        L += [f"Vcc{k} vcc{k} 0 {c['vcc']}", f"Vdd{k} vdd{k} 0 {c['vdd']}"]
        L.append(_inst(cell, f"c{k}", conn, vcc=f"vcc{k}", vdd=f"vdd{k}"))
        prints.append((pin, st, src, f"vcc{k}", f"vdd{k}"))
    L += [".control", "option numdgt=7", "op"]
    L += [f"print i({x})" for *_, a, b in prints for x in (a, b)]
    L += [f"ac lin 1 {freq:g} {freq:g}"]
    L += [f"print imag(i({s}))" for _, _, s, _, _ in prints]
    L += ["quit", ".endc", ".end", ""]
    return _write(d, text, L), {"prints": prints, "freq": freq}


def measure_cap(log, meta):
    import math
    vals = {}
    for m in re.finditer(r"^\s*(?:imag\()?i\(([\w.]+)\)\)?\s*=\s*([-+\d.eE]+)", log, re.M):
        vals.setdefault(m.group(1).lower(), []).append(float(m.group(2)))
    w = 2 * math.pi * meta["freq"]
    caps, icc, idd = {}, [], []
    for pin, st, src, vcc, vdd in meta["prints"]:
        if not vals.get(src) or not vals.get(vcc) or not vals.get(vdd):
            raise S.SimError(f"interface capacitance bench: no value for {src}/{vcc}/{vdd}")
        caps.setdefault(pin, []).append(abs(vals[src][-1]) / w * 1e15)
        icc.append(-vals[vcc][0])
        idd.append(-vals[vdd][0])
    return {"cap_fF": {k: sum(v) / len(v) for k, v in caps.items()},
            "icc_mA": 1e3 * sum(icc) / len(icc), "idd_mA": 1e3 * sum(idd) / len(idd)}


# --------------------------------------------------------------------------- driver

def _tables(res, slews, loads):
    t = lambda e, i: [[res[e][(s, l)][i] for l in loads] for s in slews]   # noqa: E731
    return {"cell_rise": t("rise", 0), "rise_transition": t("rise", 1),
            "cell_fall": t("fall", 0), "fall_transition": t("fall", 1)}


def plan(names, corners, work, gdss=None, jobs=2):
    """Netlists (in parallel threads) and the (corner, cell, key, deck, meta) tasks:
    the arc bench once per history (input starting low and high) and the capacitance bench."""
    from concurrent.futures import ThreadPoolExecutor
    work = Path(work)
    cells = {n: Iface(n) for n in names}
    gdss = dict(gdss or {})
    from pair_audit.library.liberty import cell_area
    areas = {}
    for n in names:     # GDS one at a time (the kit's PCell code is not thread-safe)
        if n not in gdss:
            areas[n], gdss[n] = cell_area(n, work / n)
        else:
            areas[n] = cell_area(n, work / n)[0]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        texts = dict(zip(names, ex.map(lambda n: netlist(cells[n], work / n, gdss[n])[0], names)))
    tasks = []
    for c in corners:
        for n in names:
            d = work / n / c
            for start in (0, 1):
                tasks.append((c, n, f"arc:{start}", *arc_bench(cells[n], c, texts[n], d / f"arc_{start}", start=start)))
            tasks.append((c, n, "cap", *cap_bench(cells[n], c, texts[n], d / "cap")))
    return cells, texts, areas, tasks


def run_task(task, reuse=False):
    from pair_audit.library.liberty import run_deck
    c, n, key, deck, meta = task
    out, dt = run_deck(deck, reuse)
    return c, n, key, (measure_arc(out, meta) if key.startswith("arc") else measure_cap(out, meta)), dt


def assemble(cell, corner, results, area):
    """Cell data from {key: result}: each delay and transition entry the larger of the two histories."""
    from pair_audit.library.liberty import LOADS, NOMINAL, check_histories, history_cost, merge_results, new_result
    d = {"area": area, "netlist": "extracted", "vdd": cell.corner(corner)["vdd"]}
    d.update(results["cap"])
    r = new_result()
    for key, res in sorted(results.items()):
        if key.startswith("arc"):
            merge_results(r, res)
    check_histories(cell.name, f"{cell.inp}->{cell.out}", r, [(s, l) for s in cell.in_slews for l in LOADS])
    d["arc"] = {"from": cell.inp, "to": cell.out, "sense": "positive_unate",
                **_tables(r, cell.in_slews, LOADS), "history": history_cost(r, NOMINAL)}
    return d


def finish(names, corners, cells, areas, done):
    """{corner: {cell: data}} from run_task results."""
    res = {}
    for c, n, key, r, dt in done:
        res.setdefault(c, {}).setdefault(n, {})[key] = r
    return {c: {n: assemble(cells[n], c, res[c][n], areas[n]) for n in names} for c in corners}


# --------------------------------------------------------------------------- Liberty

def liberty_cell(cell, d, corner, fmt, values, tables):
    """Liberty lines of one interface cell (liberty.write_liberty calls this)."""
    from pair_audit.library.liberty import LOADS
    c = S.CORNERS[corner]
    pw_cc, pw_dd = d["icc_mA"] * c["vcc"], d["idd_mA"] * d["vdd"]
    tmpl = "delay_cmos_5x5" if cell.in_kind == "cmos" else "delay_5x5"
    L = [f"  cell ({cell.name}) {{",
         f"    /* interface cell, netlist: {d['netlist']} (LVS match); static VCC current "
         f"{d['icc_mA']:.4f} mA, VDD current {d['idd_mA']:.4f} mA at VDD {d['vdd']:g} V */"]
    if cell.in_kind == "cmos" and not cell.has_vdd:
        L.append(f"    /* {cell.inp}: kit CMOS levels (0 / VDD {d['vdd']:g} V, threshold VDD/2); the cell has no "
                 f"VDD port ({cell.inp} drives a 3.3 V NMOS gate only), so {cell.inp} is related to VCC */")
    L += [f"    area : {fmt(d['area'])};", f"    cell_leakage_power : {fmt(pw_cc + pw_dd)};",
          "    leakage_power () {", f"      value : {fmt(pw_cc)};", "      related_pg_pin : VCC;", "    }"]
    if cell.has_vdd:
        L += ["    leakage_power () {", f"      value : {fmt(pw_dd)};", "      related_pg_pin : VDD;", "    }"]
    L += ["    pg_pin (VCC) {", "      pg_type : primary_power;", "      voltage_name : VCC;", "    }"]
    if cell.has_vdd:
        L += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }"]
    L += ["    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for p in cell.in_pins():
        cap = fmt(d["cap_fF"][p])
        L += [f"    pin ({p}) {{", "      direction : input;"]
        if cell.in_kind == "diff":
            L += [f'      complementary_pin : "{cell.inp}_{"N" if p.endswith("_P") else "P"}";']
        L += ["      related_power_pin : VCC;", "      related_ground_pin : VSS;",
              f"      capacitance : {cap};", f"      rise_capacitance : {cap};", f"      fall_capacitance : {cap};",
              "    }"]
    L += ["    pin (VB) {", "      direction : input;", "      related_power_pin : VCC;",
          "      related_ground_pin : VSS;", f"      capacitance : {fmt(d['cap_fF']['VB'])};", "    }"]
    arc = d["arc"]
    src = cell.inp if cell.in_kind == "cmos" else f"{cell.inp}_P"
    outs = [(cell.out, False)] if cell.out_kind == "cmos" else [(f"{cell.out}_P", False), (f"{cell.out}_N", True)]
    for pin, neg in outs:
        L += [f"    pin ({pin}) {{", "      direction : output;"]
        if cell.out_kind == "diff":
            L += [f'      complementary_pin : "{cell.out}_{"P" if neg else "N"}";']
        L += [f"      related_power_pin : {'VDD' if cell.out_kind == 'cmos' and cell.has_vdd else 'VCC'};",
              "      related_ground_pin : VSS;", f"      max_capacitance : {max(LOADS):g};",
              f"      max_transition : {fmt(max(max(r) for r in arc['rise_transition'] + arc['fall_transition']) * 1.05)};",
              f'      function : "{"!" if neg else ""}{src}";',
              "      timing () {", f'        related_pin : "{src}";',
              f"        timing_sense : {'negative_unate' if neg else 'positive_unate'};",
              "        timing_type : combinational;"]
        L += tables(arc, "        ", swap=neg, template=tmpl)
        L += ["      }", "    }"]
    L += ["  }"]
    return L


def check_arc(lib_path, name, corner, text, work, slew=20.0, load=5.0, tol=0.10):
    """Re-simulate one (slew, load) point of the cell's arc with a single copy,
    from both histories as the library does (input starting low and high; the
    larger delay of each edge), and compare rise and fall delays with the
    Liberty table."""
    from pair_audit.library.liberty import LOADS, lib_table, merge_results, new_result, run_deck
    cell = Iface(name)
    r = new_result()
    for start in (0, 1):
        deck, meta = arc_bench(cell, corner, text, Path(work) / f"check_{start}", slews=[slew], loads=[load], start=start)
        merge_results(r, measure_arc(run_deck(deck)[0], meta))
    out_pin = cell.out if cell.out_kind == "cmos" else f"{cell.out}_P"
    src = cell.inp if cell.in_kind == "cmos" else f"{cell.inp}_P"
    si, li = cell.in_slews.index(slew), LOADS.index(load)
    edges, ok = {}, True
    for edge in ("rise", "fall"):
        sim_v = r[edge][(slew, load)][0]
        lib_v = lib_table(lib_path, name, out_pin, src, f"cell_{edge}")[si][li]
        err = abs(lib_v - sim_v) / abs(sim_v)
        edges[edge] = {"sim_ps": sim_v, "lib_ps": lib_v, "rel_err": err}
        ok &= err <= tol
    return {"cell": name, "corner": corner, "arc": f"{src}->{out_pin}", "edges": edges, "ok": ok}

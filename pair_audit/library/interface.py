"""DC truth of the interface cells (kit CMOS levels on one side) at every point.

cmos2cml_1 takes a single-ended kit CMOS input (0 / VDD) and makes a CML pair;
cml2cmos_1 takes a CML pair and makes a 0 / VDD output. Neither fits the
differential benches of pair_audit.library.sim, so this module checks them on their own
terms: at every model corner (typ/wcs/bcs with mos tt/ss/ff) x temperature x
VCC of pair_audit/checks/em_limits.yaml, and at VDD's minimum and maximum from the
spec, with VB from the bias cell's schematic (written as drawn, as CML.em uses
it) on the same VCC, a DC operating point per input state must give

  - a CML output pair: Z_P - Z_N >= the spec's minimum swing with the right sign;
  - a CMOS output: Z <= 10 % of VDD when low, >= 90 % of VDD when high.

The netlist is the kit LVS's extraction of the layout (as CML.em uses it: series
resistor pieces as drawn), or the hand schematic for a cell without a layout yet.

transient(): one input pulse at typ, slow and fast (VDD nominal, min, max), 5 fF on
each output: the output must settle on the Verilog model's value (Z = A) after each
edge; the 50 %-to-50 % delays are reported (tests/test_interface.py).
"""
import itertools
import os
import re
import subprocess
from pathlib import Path

from pair_audit import CELLS_DIR
from pair_audit.kit import InputError, pdk_root


def _spec(cell):
    import yaml
    return yaml.safe_load((CELLS_DIR / cell / "spec.yaml").read_text()) or {}


def netlist(cell, gds, work):
    """(netlist text, source name, kit LVS verdict): the extraction of gds, else the hand CDL.
    The extraction is the kit LVS's layout netlist as CML.em simulates it
    (pair_audit.checks.cml.bench_netlist): a resistor the LVS merged from series
    pieces is its pieces again, each with its own heads (issue 24)."""
    cdl = CELLS_DIR / cell / f"{cell}.cdl"
    if gds is None:
        return cdl.read_text(), cdl.name, "not run"
    from pair_audit.checks.cml import bench_netlist, ckt_from_lvsdb
    from pair_audit.checks.lvs import kit_lvs
    from pair_audit.library.sim import cdl_ports
    _, db, verdict, tail = kit_lvs(gds, cell, cdl, Path(work) / "lvs")
    if db is None or not Path(db).is_file():
        raise InputError(f"the kit's LVS wrote no lvsdb for {cell}: {' / '.join(tail)}")
    ckt, _ = ckt_from_lvsdb(db, cell, cdl)
    text, _, _, _ = bench_netlist(ckt, cell, cdl_ports(cdl.read_text(), cell))
    return text, f"{Path(db).name} (kit LVS extraction, series pieces as drawn)", verdict


def _bench(cell, gds, work, prefix):
    """What both interface benches start from: the cell's netlist (extraction or
    schematic) and the bias cell's schematic in work/cells.sp, the spec, and the
    cell's inputs (CMOS, differential), output kind and port connections."""
    import tempfile
    from types import SimpleNamespace
    from pair_audit.checks import em
    from pair_audit.checks.cml import spec_swing
    from pair_audit.library.sim import cdl_ports, to_ngspice, write_spiceinit
    spec = _spec(cell)
    work = Path(work or tempfile.mkdtemp(prefix=f"{prefix}-{cell}-"))
    work.mkdir(parents=True, exist_ok=True)
    ports = cdl_ports((CELLS_DIR / cell / f"{cell}.cdl").read_text(), cell)
    text, src, verdict = netlist(cell, gds, work)
    sub, _ = to_ngspice(text, cell, ports, src)
    bsrc = (((spec.get("bias") or {}).get("VB")) or {}).get("source", "cml_bias_1")
    btext, _ = to_ngspice((CELLS_DIR / bsrc / f"{bsrc}.cdl").read_text(), bsrc, ["VB", "VCC", "VSS"], f"{bsrc}.cdl")
    write_spiceinit(work)
    (work / "cells.sp").write_text(sub + btext)
    up = {p.upper(): p for p in ports}
    return SimpleNamespace(
        lim=em.load_limits(), spec=spec, work=work, sub=sub, src=src, verdict=verdict, bsrc=bsrc,
        vdd=(spec.get("supply") or {}).get("VDD") or {}, swing=spec_swing(spec),
        cmos_in=list((spec.get("cmos_inputs") or {})),
        diff_in=sorted({p[:-2] for p in ports if p.upper().endswith("_P") and f"{p[:-2]}_N".upper() in up
                        and _is_input(cell, p)}),
        out_diff="Z_P" in up and not _is_input(cell, up["Z_P"]),
        conn=[{"VCC": "vcc", "VSS": "0", "VDD": "vdd", "VB": "vbias"}.get(p.upper(), p.lower()) for p in ports])


def dc_truth(cell, gds=None, work=None, lim=None, probes=None):
    """Rows {point, vdd, state, value, ok, probes} and the failing rows. probes:
    {name: ngspice expression} also evaluated at every point (the cell's nets as
    v(xdut.<net>)), e.g. an internal level the spec's measured figures state."""
    from pair_audit.checks.cml import mos_lib_lines
    b = _bench(cell, gds, work, "iface")
    lim, spec, work, sub, src, verdict = lim or b.lim, b.spec, b.work, b.sub, b.src, b.verdict
    bsrc, swing, cmos_in, diff_in, out_diff, conn = b.bsrc, b.swing, b.cmos_in, b.diff_in, b.out_diff, b.conn
    vdds = [float(b.vdd.get("min", 1.08)), float(b.vdd.get("max", 1.32))]
    probe = "v(z_p)-v(z_n)" if out_diff else "v(z)"
    rows = []
    for m, (h, r) in lim["models"].items():
        mos = lim.get("mos", {}).get(m, "mos_tt")
        lines = [f"* pair-audit interface DC truth: {cell} ({src}), {m}", f".lib cornerHBT.lib {h}",
                 f".lib cornerRES.lib {r}", *mos_lib_lines(sub, mos), ".include cells.sp",
                 "Vvcc vcc 0 3.3", "Vvdd vdd 0 1.2", f"Xbias vbias vcc 0 {bsrc}", f"Xdut {' '.join(conn)} {cell}"]
        for i in cmos_in:
            lines.append(f"Vcin_{i.lower()} {i.lower()} 0 0")
        for i in diff_in:
            lines += [f"Vin_{i.lower()}_p {i.lower()}_p 0 0", f"Vin_{i.lower()}_n {i.lower()}_n 0 0"]
        ctl = [".control", "option numdgt=7"]
        for t in lim["temps"]:
            for v in lim["vcc"]:
                for vd in vdds:
                    for a in (0, 1):
                        ctl += [f"option temp={t}", f"alter vvcc dc={v}", f"alter vvdd dc={vd}"]
                        for i in cmos_in:
                            ctl.append(f"alter vcin_{i.lower()} dc={vd if a else 0}")
                        for i in diff_in:
                            ctl += [f"alter vin_{i.lower()}_p dc={v if a else v - swing}",
                                    f"alter vin_{i.lower()}_n dc={v - swing if a else v}"]
                        ctl += ["op", f"let ifv = {probe}"]
                        ctl += [f"let ifp{k} = {e}" for k, e in enumerate((probes or {}).values())]
                        ctl.append(f"echo IFACE {m}/{t:g}C/{v:g}V {vd:g} {a} $&ifv"
                                   + "".join(f" $&ifp{k}" for k in range(len(probes or {}))))
        ctl += ["quit", ".endc", ".end", ""]
        deck = work / f"iface_{m}.cir"
        deck.write_text("\n".join(lines + ctl))
        env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                              env=env, timeout=600)
        (work / f"iface_{m}.log").write_text(proc.stdout + proc.stderr)
        for mm in re.finditer(r"^IFACE (\S+) (\S+) (\d) ([-+\d.eE]+)((?: [-+\d.eE]+)*)\s*$", proc.stdout, re.M):
            pt, vd, a, val = mm.group(1), float(mm.group(2)), int(mm.group(3)), float(mm.group(4))
            pv = dict(zip(probes or {}, (float(x) for x in mm.group(5).split())))
            if len(pv) != len(probes or {}):
                continue             # a probe ngspice could not evaluate: the point counts as not run
            if out_diff:
                ok = val >= spec_min_swing(spec) if a else val <= -spec_min_swing(spec)
            else:
                ok = val >= 0.9 * vd if a else val <= 0.1 * vd
            rows.append({"point": pt, "vdd": vd, "state": a, "value": val, "ok": ok, "probes": pv})
    expect = len(lim["models"]) * len(lim["temps"]) * len(lim["vcc"]) * len(vdds) * 2
    bad = [r for r in rows if not r["ok"]]
    if len(rows) != expect:
        bad.append({"point": "operating points", "vdd": None, "state": None,
                    "value": f"{len(rows)} of {expect} ran (see {work})", "ok": False})
    return rows, bad, verdict


def spec_min_swing(spec):
    s = spec.get("swing_single_ended") or {}
    return float(s.get("min", 0.25)) if isinstance(s, dict) else 0.25


def _is_input(cell, pin):
    from pair_audit.library.sim import verilog_ports
    v = verilog_ports((CELLS_DIR / cell / f"{cell}.v").read_text(), cell)
    return {k.upper(): d for k, d in v.items()}.get(pin.upper()) == "input"


# Transient against the Verilog model (Z = A): one rising and one falling input
# edge (20 ps), the output must settle on the model's value after each edge; the
# delay is the 50 % crossing of the input to the 50 % crossing of the output
# (a pair: Z_P - Z_N through 0; a CMOS output: Z through VDD / 2).
TRAN_CORNERS = {"typ": ("typ", 25, 3.3, "nominal"), "slow": ("slow", 125, 3.0, "min"),
                "fast": ("fast", -40, 3.6, "max")}
T_EDGE, T_RISE, T_FALL, T_STOP = 20e-12, 1e-9, 3e-9, 5e-9
OUT_LOAD_F = 5e-15           # per output pin: a kit gate / a CML input with its wire


def transient(cell, gds=None, work=None, corners=("typ", "slow", "fast"), lim=None):
    """{corner: {"rise": s, "fall": s, "settled": (low value, high value), "ok": bool,
    "why": str}} of one input pulse on the extraction (or the schematic)."""
    from pair_audit.checks.cml import mos_lib_lines
    b = _bench(cell, gds, work, "iface-tran")
    lim, spec, work, sub, src, verdict = lim or b.lim, b.spec, b.work, b.sub, b.src, b.verdict
    bsrc, swing, cmos_in, diff_in, out_diff, conn = b.bsrc, b.swing, b.cmos_in, b.diff_in, b.out_diff, b.conn
    vdd_spec = b.vdd
    res = {}
    for name in corners:
        m, temp, vcc, vkey = TRAN_CORNERS[name]
        h, r = lim["models"][m]
        vdd = float(vdd_spec.get(vkey, vdd_spec.get("nominal", 1.2))) if isinstance(vdd_spec, dict) else 1.2
        mos = lim.get("mos", {}).get(m, "mos_tt")

        def pwl(lo, hi):
            pts = [(0, lo), (T_RISE, lo), (T_RISE + T_EDGE, hi), (T_FALL, hi), (T_FALL + T_EDGE, lo), (T_STOP, lo)]
            return "PWL(" + " ".join(f"{t:.4g} {v:.6g}" for t, v in pts) + ")"
        lines = [f"* pair-audit interface transient: {cell} ({src}), {name}", f".lib cornerHBT.lib {h}",
                 f".lib cornerRES.lib {r}", *mos_lib_lines(sub, mos), ".include cells.sp", f".temp {temp}",
                 f"Vvcc vcc 0 {vcc}", f"Vvdd vdd 0 {vdd}", f"Xbias vbias vcc 0 {bsrc}",
                 f"Xdut {' '.join(conn)} {cell}"]
        for i in cmos_in:
            lines.append(f"Vcin_{i.lower()} {i.lower()} 0 {pwl(0, vdd)}")
            vin, vmid = f"v({i.lower()})", vdd / 2
        for i in diff_in:
            lines += [f"Vin_{i.lower()}_p {i.lower()}_p 0 {pwl(vcc - swing, vcc)}",
                      f"Vin_{i.lower()}_n {i.lower()}_n 0 {pwl(vcc, vcc - swing)}"]
            vin, vmid = f"v({i.lower()}_p)-v({i.lower()}_n)", 0.0
        if out_diff:
            lines += [f"Cl_p z_p 0 {OUT_LOAD_F}", f"Cl_n z_n 0 {OUT_LOAD_F}"]
            vout, omid = "v(z_p)-v(z_n)", 0.0
        else:
            lines.append(f"Cl_z z 0 {OUT_LOAD_F}")
            vout, omid = "v(z)", vdd / 2
        ctl = [".control", "option numdgt=7", f"tran 1p {T_STOP:g}",
               f"let vi = {vin}", f"let vo = {vout}",
               f"meas tran tin_r when vi={vmid} rise=1", f"meas tran tout_r when vo={omid} rise=1",
               f"meas tran tin_f when vi={vmid} fall=1", f"meas tran tout_f when vo={omid} fall=1",
               f"meas tran vlo find vo at={T_RISE - 0.1e-9:g}", f"meas tran vhi find vo at={T_FALL - 0.1e-9:g}",
               f"meas tran vend find vo at={T_STOP - 0.1e-9:g}",
               "echo IFT $&tin_r $&tout_r $&tin_f $&tout_f $&vlo $&vhi $&vend", "quit", ".endc", ".end", ""]
        deck = work / f"tran_{name}.cir"
        deck.write_text("\n".join(lines + ctl))
        env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                              env=env, timeout=900)
        (work / f"tran_{name}.log").write_text(proc.stdout + proc.stderr)
        num = r"([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)"
        mm = re.search(rf"^IFT {num} {num} {num} {num} {num} {num} {num}\s*$", proc.stdout, re.M)
        lo_ok = (lambda v: v <= -spec_min_swing(spec)) if out_diff else (lambda v: v <= 0.1 * vdd)
        hi_ok = (lambda v: v >= spec_min_swing(spec)) if out_diff else (lambda v: v >= 0.9 * vdd)
        if not mm:
            # a missing crossing: the output never followed the input (ngspice's meas failed)
            vals = dict(re.findall(r"^(v(?:lo|hi|end))\s*=\s*" + num, proc.stdout, re.M))
            res[name] = {"rise": None, "fall": None, "ok": False,
                         "why": f"the output does not follow the input at {name} "
                                f"(settled values {vals or 'not measured'}; see {deck})"}
            continue
        tin_r, tout_r, tin_f, tout_f, vlo, vhi, vend = (float(x) for x in mm.groups())
        ok = lo_ok(vlo) and hi_ok(vhi) and lo_ok(vend) and tout_r > tin_r and tout_f > tin_f
        res[name] = {"rise": tout_r - tin_r, "fall": tout_f - tin_f, "settled": (vlo, vhi, vend), "ok": ok,
                     "why": "" if ok else f"settled {vlo:.3g} / {vhi:.3g} / {vend:.3g} V (low / high / low expected)"}
    return res, verdict

"""The PRBS-7 block (flow/prbs.v): the block flow of pair_audit/library/block.py
(OpenROAD on DHSite rows, merged GDS, kit DRC and LVS, routed parasitics from
OpenRCX), the highest clock that closes in OpenSTA at typ and slow, the logic
model's PRBS-7 check, and the routed block after extraction: klayout-pex on
the merged GDS and an ngspice transient that clocks it and decodes the PRBS-7
sequence at DOUT.

    pair-audit block --block prbs [--report] [--sim-ghz 10 ...] [--no-sim]

Outputs in build/flow_prbs (never committed); the report in lib/reports/prbs.md.
"""
import json
import math
import re
import subprocess
import time
from pathlib import Path

from pair_audit import BUILD_DIR, CELLS_DIR, ROOT
from pair_audit.library import block
from pair_audit.kit import InputError

NAME = "prbs"
# PRBS-7, x^7 + x^6 + 1: out(n) = out(n-6) ^ out(n-7), period 127
TAPS = (6, 7)
PERIOD = 127
# the shift register's outputs (u_r0 .. u_r6) and the seed the transient starts from
REG_NETS = [f"r{i}" for i in range(7)]
SEED = (1, 0, 0, 0, 0, 0, 0)


# --------------------------------------------------------------------------- decoding

def decode(bits, skip=0):
    """Check bits[skip:] against the PRBS-7 recurrence. Returns dict(checked,
    errors, first_error (index or None), states: how many distinct 7-bit
    windows were seen (127 = every nonzero state: a full PRBS-7 period, not a
    constant))."""
    b = list(bits[skip:])
    errors, first = 0, None
    for n in range(7, len(b)):
        if b[n] != b[n - TAPS[0]] ^ b[n - TAPS[1]]:
            errors += 1
            if first is None:
                first = n + skip
    states = {tuple(b[n - 7:n]) for n in range(7, len(b) + 1)}
    checked = max(0, len(b) - 7)
    return {"checked": checked, "errors": errors, "first_error": first, "states": len(states)}


def is_prbs7(res, full=True):
    """A decode result that proves PRBS-7: no error, and (full) every one of
    the 127 nonzero states seen, or (short window) no all-zero state."""
    if res["errors"] or res["checked"] == 0:
        return False
    return res["states"] == PERIOD if full else res["states"] >= min(PERIOD, res["checked"] // 2)


# --------------------------------------------------------------------------- logic model

def logic_check(verilog=None, out_dir=None, cycles=300, seed=SEED):
    """iverilog on the block's Verilog and the cells' models: CK toggles, the
    shift register starts at `seed` (u_r<i>.q), DOUT is sampled once per CK
    period (at the falling edge). Returns dict(bits, d4, decode)."""
    verilog = Path(verilog or block.BLOCKS[NAME]["verilog"])
    v = block.parse_verilog(verilog)
    out = Path(out_dir or BUILD_DIR / "flow_prbs" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    masters = sorted({m for m, _, _ in v["instances"]})
    regs = [n for _, n, _ in v["instances"] if re.fullmatch(r"u_r\d", n)]
    tb = ["`timescale 1ps/1fs", "module tb;", "  reg ck = 0;", "  wire dp, dn, d4p, d4n;",
          "  wire vcc = 1'b1, vss = 1'b0;",
          f"  {v['top']} dut (.CK_P(ck), .CK_N(~ck), .DOUT_P(dp), .DOUT_N(dn), .D4_P(d4p), .D4_N(d4n), "
          ".VB(1'b0), .VCC(vcc), .VSS(vss));",
          "  always #50 ck = ~ck;",
          "  initial begin",
          "    #1;"]
    tb += [f"    dut.{r}.q = 1'b{seed[int(r[3:])]};" for r in regs]
    tb += [f"    #{cycles * 100};", "    $finish;", "  end",
           "  always @(negedge ck) if (dp !== ~dn) $display(\"BAD %0t\", $time); else $display(\"BIT %b %b\", dp, d4p);",
           "endmodule", ""]
    (out / "tb.v").write_text("\n".join(tb))
    srcs = [str(CELLS_DIR / m / f"{m}.v") for m in masters]
    r = subprocess.run(["iverilog", "-g2012", "-o", str(out / "tb.vvp"), str(out / "tb.v"), str(verilog)] + srcs,
                       capture_output=True, text=True)
    if r.returncode:
        raise InputError(f"iverilog on {verilog.name}: {(r.stderr.strip().splitlines() or ['failed'])[0]}")
    r = subprocess.run(["vvp", "-n", str(out / "tb.vvp")], capture_output=True, text=True, cwd=out)
    bits = [int(a) for a, _ in re.findall(r"^BIT (\S) (\S)", r.stdout, re.M) if a in "01"]
    d4 = [int(b) for _, b in re.findall(r"^BIT (\S) (\S)", r.stdout, re.M) if b in "01"]
    bad = re.findall(r"^BAD", r.stdout, re.M)
    return {"bits": bits, "d4": d4, "bad": len(bad), "decode": decode(bits, skip=2)}


# --------------------------------------------------------------------------- extracted transient

def extract_block(gds, cdl, top, out_dir):
    """kpex 2.5D CC on the flattened merged GDS (pair_audit.checks.symmetry.extract:
    on the hierarchical GDS kpex keeps the cells as sub-circuits but hangs the
    capacitances of their inner nets on same-named nodes of the top, which is
    wrong). Returns (netlist path, seconds, {schematic net: extracted net})."""
    from pair_audit.checks.symmetry import extract
    # kpex of the flat 11-row block: 312 s on a quiet machine, over 900 s on 4 loaded
    # CPUs (a CI run timed out there): the guard against a hang is an hour
    ex = extract(gds, top, cdl, Path(out_dir), timeout=3600)
    return Path(ex["spice"]), ex["seconds"], net_map(ex["lvsdb"], top)


def net_map(lvsdb, top):
    """{schematic net (lower case): layout net name} of the top circuit, from
    kpex's LVS cross-reference."""
    import gzip
    import tempfile
    import klayout.db as kdb
    path = Path(lvsdb)
    if path.suffix == ".gz":
        tmp = Path(tempfile.mkdtemp()) / path.stem
        tmp.write_bytes(gzip.decompress(path.read_bytes()))
        path = tmp
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    out = {}
    for cp in lvs.xref().each_circuit_pair():
        a, b = cp.first(), cp.second()
        if not a or not b or a.name.lower() != top.lower():
            continue
        for np_ in lvs.xref().each_net_pair(cp):
            la, sb = np_.first(), np_.second()
            if la and sb:
                out[sb.name.lower()] = la.expanded_name()
    return out


def sim_levels(corner):
    """(VCC, VB, swing) of the library at a corner: VB from the bias cell's
    rule as every cell's spec gives it (pair_audit.library.sim.Cell.bias_value)."""
    from pair_audit.library.sim import Cell
    c = Cell("cml_dff_1")
    return c.corner(corner)["vcc"], c.bias_value("VB", corner), c.swing, c.corner(corner)


def write_bench(netlist_text, ports, top, run_dir, ghz, bits, corner="typ", ic=None, load_ff=5.0, rise_ps=None):
    """ngspice deck: the extracted block, VCC and VB, a differential clock at
    the collector level (CK_P/CK_N into the input follower), DOUT and D4 into
    load_ff each wire; the shift register seeded by .ic on its nets (ic:
    {extracted net: volts})."""
    from pair_audit.library.sim import write_spiceinit
    vcc, vb, swing, c = sim_levels(corner)
    d = Path(run_dir)
    d.mkdir(parents=True, exist_ok=True)
    write_spiceinit(d)
    T = 1e-9 / ghz
    tr = (rise_ps * 1e-12) if rise_ps else T / 8
    hi, lo = vcc, vcc - swing
    t_settle = 4 * T
    tstop = t_settle + bits * T
    (d / "block.sp").write_text(netlist_text)
    conn = {"CK_P": "ck_p", "CK_N": "ck_n", "DOUT_P": "dout_p", "DOUT_N": "dout_n", "D4_P": "d4_p", "D4_N": "d4_n",
            "VB": "vb", "VCC": "vcc", "VSS": "0"}
    deck = [f"* pair-audit: {top} extracted, {corner}, {ghz} GHz clock, {bits} bits",
            f".lib cornerHBT.lib {c['hbt']}", f".lib cornerRES.lib {c['res']}", ".include block.sp",
            f".temp {c['temp']}", ".options method=gear",
            f"Vvcc vcc 0 {vcc}", f"Vvb vb 0 {vb:.5g}",
            # the clock: rising edge of CK_P at t_settle + k T
            f"Vckp ck_p 0 PULSE({lo} {hi} {T / 4:.6g} {tr:.4g} {tr:.4g} {T / 2 - tr:.6g} {T:.6g})",
            f"Vckn ck_n 0 PULSE({hi} {lo} {T / 4:.6g} {tr:.4g} {tr:.4g} {T / 2 - tr:.6g} {T:.6g})",
            f"Xdut {' '.join(conn[p] for p in ports)} {top}"]
    for n in ("dout_p", "dout_n", "d4_p", "d4_n"):
        deck.append(f"C{n} {n} 0 {load_ff}f")
    if ic:
        deck.append(".ic " + " ".join(f"v(xdut.{n})={v:.4g}" for n, v in ic.items()))
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "save v(ck_p) v(ck_n) v(dout_p) v(dout_n) v(d4_p) v(d4_n)",
             f"tran {T / 50:.4g} {tstop:.6g} 0 {T / 25:.4g}",
             "wrdata waves.txt v(ck_p) v(ck_n) v(dout_p) v(dout_n) v(d4_p) v(d4_n)",
             "rusage time", "quit", ".endc", ".end", ""]
    (d / "bench.cir").write_text("\n".join(deck))
    return d / "bench.cir", T, t_settle


def sample_bits(t, vp, vn, T, t0):
    """The output's bits: the differential DOUT sampled once per clock period,
    half a period after its mean crossing phase (from the crossings after t0).
    Returns (bits, eye: smallest |v| at the samples in V, phase s)."""
    from pair_audit.library.sim import _interp
    diff = [a - b for a, b in zip(vp, vn)]
    xs = []
    for i in range(1, len(t)):
        if t[i] < t0:
            continue
        if (diff[i - 1] < 0) != (diff[i] < 0) and diff[i] != diff[i - 1]:
            xs.append(t[i - 1] + (t[i] - t[i - 1]) * (0 - diff[i - 1]) / (diff[i] - diff[i - 1]))
    if not xs:
        return [], 0.0, None
    ang = [2 * math.pi * ((x % T) / T) for x in xs]
    ph = math.atan2(sum(math.sin(a) for a in ang), sum(math.cos(a) for a in ang)) / (2 * math.pi) * T
    ph = (ph + T / 2) % T
    k0 = math.ceil((t0 - ph) / T)
    bits, eye = [], None
    k = k0
    while ph + k * T <= t[-1] - T / 4:
        v = _interp(t, diff, ph + k * T)
        bits.append(1 if v > 0 else 0)
        eye = abs(v) if eye is None else min(eye, abs(v))
        k += 1
    return bits, eye or 0.0, ph


def simulate(netlist_text, ports, top, run_dir, ghz, bits, corner="typ", ic=None):
    from pair_audit.library.sim import read_waves, run_ngspice
    deck, T, t_settle = write_bench(netlist_text, ports, top, run_dir, ghz, bits, corner=corner, ic=ic)
    waves, wall, ana = run_ngspice(deck, timeout=7200)
    w = read_waves(waves)
    t = w["time"]
    got, eye, ph = sample_bits(t, w["v(dout_p)"], w["v(dout_n)"], T, t_settle)
    dec = decode(got)
    # the second divider: D4 toggles every two clock periods
    d4, _, _ = sample_bits(t, w["v(d4_p)"], w["v(d4_n)"], T, t_settle)
    d4_ok = len(d4) >= 8 and all(d4[i] != d4[i + 2] and d4[i] == d4[i + 4] for i in range(len(d4) - 4))
    return {"ghz": ghz, "corner": corner, "bits": len(got), "decode": dec, "eye_mV": round(eye * 1000, 1),
            "d4_divides_by_4": d4_ok, "wall_s": round(wall, 1), "analysis_s": ana, "run_dir": str(run_dir),
            "sequence": "".join(map(str, got))}


def seed_ic(nets, corner="typ", seed=SEED):
    """.ic values that start the shift register at `seed` (r<i>_p high for a
    1), on the extracted names of the nets r<i>_p/_n (nets: net_map)."""
    vcc, _, swing, _ = sim_levels(corner)
    ic = {}
    # the dividers start defined too (h = CK/2 low, so every register flip-flop
    # holds its seed in its slave latch until the first rising edge of h): from
    # a metastable divider the register's clock sits half-way and the seed is lost
    for base in ("h", "q4"):
        for side, val in (("p", 0), ("n", 1)):
            name = nets.get(f"{base}_{side}")
            if name is None:
                raise InputError(f"extracted netlist: no net for {base}_{side} in kpex's cross-reference")
            ic[clean(name)] = vcc if val else vcc - swing
    for i, b in enumerate(seed):
        for side, val in (("p", b), ("n", 1 - b)):
            name = nets.get(f"r{i}_{side}")
            if name is None:
                raise InputError(f"extracted netlist: no net for r{i}_{side} in kpex's cross-reference")
            ic[clean(name)] = vcc if val else vcc - swing
    return ic


def clean(n):
    from pair_audit.library.sim import _clean_net
    return _clean_net(n).lower()


# --------------------------------------------------------------------------- the whole run

def sta_and_logic(res, out):
    """Add to a flow result of the block what its report states besides the flow and
    the extracted transients: the highest clock that closes in STA with the run's
    routed parasitics (sta_max, sta_runs) and the logic model's check (logic)."""
    b = block.BLOCKS[NAME]
    t = time.time()
    res["sta_max"], res["sta_runs"] = block.sta_max_clock(b["verilog"], b["sdc"], Path(out) / "sta_sweep",
                                                          spef=res.get("spef"))
    res["times"]["sta_sweep"] = round(time.time() - t, 1)
    res["logic"] = {k: v for k, v in logic_check(b["verilog"], Path(out) / "logic").items() if k != "d4"}
    res["logic"]["bits"] = len(res["logic"]["bits"])
    return res


def run_all(out_dir=None, sim_ghz=(10.0,), bits=None, sweep=(), sweep_bits=48, sim=True, log=print):
    """Flow, STA max clock, logic check, extraction and transients. Returns
    the result dict (also out_dir/prbs_result.json)."""
    from pair_audit.library.sim import SimError, to_ngspice
    b = block.BLOCKS[NAME]
    out = Path(out_dir or BUILD_DIR / "flow_prbs").resolve()
    t0 = time.time()
    log(f"prbs: place and route, kit DRC and LVS, OpenRCX, STA -> {out}")
    res = block.run_flow(b["verilog"], out, rows=b["rows"], util=b["util"], plan=b["plan"], sdc=b["sdc"],
                         parasitics=b.get("parasitics", False))
    log("prbs: STA clock search (typ, slow) with the routed parasitics")
    sta_and_logic(res, out)
    res["sims"] = []
    if sim and res.get("lvs_match"):
        t = time.time()
        v = block.parse_verilog(b["verilog"])
        top = v["top"]
        cdl = out / f"{top}.cdl"
        log("prbs: klayout-pex 2.5D CC on the flattened merged GDS")
        spice, secs, nets = extract_block(res["gds"], cdl, top, out / "pex")
        res["extract_s"] = round(secs, 1)
        ports = [p for p, _ in v["ports"]]
        text, _ = to_ngspice(spice.read_text(), top, ports, spice.name)
        ic = seed_ic(nets)
        res["times"]["extract"] = round(time.time() - t, 1)
        runs = [(g, bits or 2 * PERIOD + 14, True) for g in sim_ghz] + [(g, sweep_bits, False) for g in sweep]
        for ghz, n, full in runs:
            log(f"prbs: extracted transient at {ghz} GHz, {n} bits")
            try:
                r = simulate(text, ports, top, out / "sim" / f"typ_{ghz:g}GHz_{n}", ghz, n, ic=ic)
                r["prbs7"] = is_prbs7(r["decode"], full=full)
            except SimError as e:
                r = {"ghz": ghz, "bits": 0, "error": str(e), "prbs7": False}
            r["full"] = full
            res["sims"].append(r)
            log(f"  {ghz} GHz: {r.get('decode')} eye {r.get('eye_mV')} mV, PRBS-7 {'yes' if r['prbs7'] else 'NO'}"
                f", {r.get('wall_s')} s")
        ok = [r["ghz"] for r in res["sims"] if r["prbs7"]]
        res["sim_max_ghz"] = max(ok) if ok else None
    res["times"]["total_prbs"] = round(time.time() - t0, 1)
    (out / "prbs_result.json").write_text(json.dumps(res, indent=1))
    return res


def _clock_pins():
    """The clock pins the report quotes, from the committed views: {cell:
    (CK_P typ, CK_N typ, CK_P slow, CK_N slow) fF} of cml_dff_1 and cml_div2_1
    (Liberty), and the distance between cml_div2_1's CK_P and CK_N pins (LEF, um)."""
    from pair_audit.library.lef import LEF_FILE
    from pair_audit.library.summary import Lib
    typ, slow = (Lib(f) for f in block.liberty_files())
    caps = {c: tuple(lib.pin_caps(c)[p] for lib in (typ, slow) for p in ("CK_P", "CK_N"))
            for c in ("cml_dff_1", "cml_div2_1")}
    m = block.parse_lef_macros(LEF_FILE.read_text())["cml_div2_1"]
    span = abs(block._pin_centre(m, "CK_N")[0] - block._pin_centre(m, "CK_P")[0])
    return caps, span


def write_report(res, path):
    """lib/reports/prbs.md from a run's result (numbers from the run; the
    cells' pin capacitances from the committed Liberty)."""
    st, sm = res["sta"], res["sta_max"]
    caps, span = _clock_pins()
    ff, dv = caps["cml_dff_1"], caps["cml_div2_1"]
    L = ["# pair_audit_prbs: PRBS-7 generator, 2:1 serializer, divide-by-2 chain", "",
         "Generated by `pair-audit block --block prbs --report` (pair_audit/library/prbs.py, pair_audit/library/block.py); "
         "numbers are from the run, not edited.", "",
         "- Verilog: `flow/prbs.v` (PRBS-7 x^7 + x^6 + 1 at half rate, clocked by CK/2; a latch and the tap "
         "XOR r3 ^ r6 feed the 2:1 mux, whose output is the full-rate PRBS-7; CK/2 from u_div1, CK/4 from u_div2 "
         f"at D4; the dividers are cml_div2_1 (CK_P / CK_N {dv[0]:.2f} / {dv[1]:.2f} fF typ, {dv[2]:.2f} / "
         f"{dv[3]:.2f} fF slow, at the two ends of the cell, {span:.1f} um apart: the follower that drives them "
         "is stacked over the middle of the cell, two equal stubs); the register's last stage u_r6 is cml_dff_2 "
         "(it starts the serializer's critical path); a clock tree of cml_buf_2 with one cml_ef_1 follower per "
         "clocked cell; placement flow/prbs_place.yaml)",
         f"- Die: {res['die_um'][0]:.2f} x {res['die_um'][1]:.2f} um = {res['die_um'][0] * res['die_um'][1]:.1f} um2; "
         f"core {res['core_um'][0]:.2f} x {res['core_um'][1]:.2f} um = {res['core_um'][0] * res['core_um'][1]:.1f} um2 "
         f"({res['rows']} DHSite rows)",
         f"- Logic cells: {res['logic_cells']} ({res['cell_area_um2']} um2, "
         f"{100 * res['cell_area_um2'] / (res['core_um'][0] * res['core_um'][1]):.0f} % of the core); fill cells: {res['fill_cells']}",
         "- Cells used: " + ", ".join(f"{m} x {n}" for m, n in sorted(res["cells"].items())),
         f"- Routed wire length (detailed route): {res['wire_length_um']} um; router DRC violations: {res['route_drc']}",
         (f"- Spacing rule of the plan: {res['spacing_rule']['spacing']} um on {len(res['spacing_rule']['nets'])} pair nets "
          "(all but the followers' stubs to the CK pins of the flip-flops and dividers)" if res.get("spacing_rule") else
          "- Spacing rule: none beyond the 0.24 um rule on every signal net")
         + (f"; routed wire {w['min']} to {w['max']} fF per um (median {w['median']}) over the {w['nets']} signal nets "
            "longer than 20 um (SPEF capacitance / DEF length, VB aside)" if (w := res.get("wire_fF_per_um")) else ""),
         f"- Row parity: {'clean' if not res['row_parity'] else str(len(res['row_parity'])) + ' problems'}; "
         f"power vias against cell pins: {'clean' if not res['power_vias'] else str(len(res['power_vias'])) + ' problems'}",
         f"- Kit DRC (run_drc.py --no_density) on the merged GDS: {res.get('drc_errors')} errors"
         + (" (" + ", ".join(f"{k} {v}" for k, v in sorted(res['drc_by_rule'].items())) + ")" if res.get('drc_by_rule') else ""),
         f"- Kit LVS (run_lvs.py --combine_devices --run_mode=deep) against the schematic built from the Verilog and "
         f"the cells' hand CDL: {'match' if res.get('lvs_match') else 'MISMATCH'}",
         f"- OpenSTA with the routed parasitics (OpenRCX, the platform's IHP rules, routed.spef), flow/prbs.sdc at "
         f"{st['period_ps']} ps: {len(st['warnings'])} warnings, {len(st['errors'])} errors; worst setup slack "
         + ", ".join(f"{c} {v} ps" for c, v in st["setup"].items()) + "; worst hold slack "
         + ", ".join(f"{c} {v} ps" for c, v in st["hold"].items()),
         "- Design rule check on the routed parasitics (flow/drv.tcl, every output pin, typ and slow Liberty): "
         f"max_capacitance (20 fF) violations {st['max_cap_violations']}"
         + (" (" + ", ".join(f"{c} {p} {v:.2f} fF" for c, p, _, v, _ in st["max_cap"]) + ")" if st["max_cap"] else "")
         + f"; max_transition violations {st['max_slew_violations']}; closest margins "
         + ", ".join(f"{c} {w['max_cap'][0]} {w['max_cap'][2]:.2f} fF" for c, w in st["drv_worst"].items() if w["max_cap"]),
         "- Highest clock that closes in STA (setup and hold >= 0, bisection on the SDC period, "
         f"{res['sta_runs']} OpenSTA runs): "
         + ", ".join(f"{c} {v['period_ps']} ps = {v['ghz']} GHz" if v["period_ps"] else f"{c} none" for c, v in sm.items()),
         f"- Logic model (iverilog, the cells' Verilog, seeded register): {res['logic']['bits']} bits, "
         f"{res['logic']['decode']['errors']} PRBS-7 errors in {res['logic']['decode']['checked']} checks, "
         f"{res['logic']['decode']['states']} of 127 states"]
    if res.get("sims"):
        L.append(f"- Extraction: klayout-pex 2.5D CC on the flattened merged GDS ({res.get('extract_s')} s)")
        for r in res["sims"]:
            if r.get("error"):
                L.append(f"- Extracted transient, typ, {r['ghz']} GHz: failed: {r['error']}")
                continue
            d = r["decode"]
            L.append(f"- Extracted transient, typ, {r['ghz']} GHz clock ({r['bits']} bits at DOUT"
                     f"{', sweep window' if not r['full'] else ''}): {d['errors']} PRBS-7 errors in {d['checked']} "
                     f"checks, {d['states']} of 127 states, eye {r['eye_mV']} mV at the sample point, D4 = CK/4 "
                     f"{'yes' if r['d4_divides_by_4'] else 'NO'}; {'decodes PRBS-7' if r['prbs7'] else 'does NOT decode'}"
                     f" ({r['wall_s']} s)")
        smax = res.get("sim_max_ghz")
        typ = sm["typ"]["ghz"]
        top_tried = max((r["ghz"] for r in res["sims"]), default=None)
        L.append(f"- Maximum clock: STA {typ} GHz (typ), extracted simulation {smax} GHz (typ, the highest "
                 "clock tried that decodes" + (": the top of the sweep, so a lower bound" if smax == top_tried else "")
                 + ")"
                 + (f"; ratio simulation / STA = {smax / typ:.2f}" if smax and typ else ""))
    else:
        L.append("- Extraction and extracted transient: not run for this layout (`pair-audit block --block prbs "
                 "--report` without --no-sim runs them; tests/test_prbs.py runs a 48-bit one)")
    L += ["", "## Notes", "",
          "- STA: the input clock CK (u_inck, u_div1) and the generated clock h = CK/2 at u_div1/Q_P, propagated "
          "through the buffer tree (u_hbuf, u_ma, u_mb, u_mc, u_cl*, u_ch*) and the followers u_ce*. The serializer's bit timing is checked at the mux: data "
          "checks from its select S to A (settled before S falls, held until S rises) and to B (the other way), "
          "each half a period of h = one period of CK. The outputs DOUT and D4 are not timed against CK "
          "(their delay from CK is latency).",
          f"- The Liberty tables end at 20 fF (max_capacitance). A flip-flop's CK_P / CK_N pins are {ff[0]:.2f} / "
          f"{ff[1]:.2f} fF ({ff[2]:.2f} / {ff[3]:.2f} slow): each flip-flop has its own follower stacked over its CK "
          "pins, and each divider its own over the middle of the cell; the flip-flops of a link are stacked with "
          "the second one mirrored (Q over D), taps sit on the links, buffers carry the taps and the two links "
          "between the columns, and the pair nets but the follower stubs have the plan's spacing rule (less "
          "capacitance per um). The block with one follower per two flip-flops (8 mm of wire) had 64 violations of "
          "up to 70 fF; the 11-row plan of the cml_dff_2 dividers 7 of up to 21.6 fF before its re-plan.",
          "- The transient starts the shift register at 1000000 (.ic on the nets r0..r6 found through kpex's "
          "LVS cross-reference): a PRBS register powers up in any state, all-zero included, and a real block "
          "needs a seed or reset input for that.",
          "",
          "Times (s, wall): " + ", ".join(f"{k} {v}" for k, v in res["times"].items() if not isinstance(v, dict)), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(L))
    return Path(path)


def run_block(args, b):
    """`pair-audit block --block prbs`: the whole run; exit 1 if anything fails."""
    out = args.out if args.out != str(BUILD_DIR / "flow") else str(BUILD_DIR / "flow_prbs")
    res = run_all(out, sim_ghz=tuple(args.sim_ghz or (10.0,)), bits=args.bits, sweep=tuple(args.sweep or ()),
                  sim=not args.no_sim)
    if args.report is not None:
        print(write_report(res, args.report or b["report"]))
    bad = (res["row_parity"] or res["power_vias"] or res["route_drc"] or res.get("drc_errors")
           or not res.get("lvs_match") or res["sta"]["warnings"] or res["sta"]["errors"]
           or (not args.no_sim and not all(r["prbs7"] for r in res["sims"] if r["full"])))
    return 1 if bad else 0

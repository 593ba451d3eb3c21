"""Characterise the CML cells with ngspice and write Liberty files (NLDM).

`pair-audit liberty` writes build/liberty/pair_audit_<corner>.lib for the typ
(3.3 V, 25 C), slow (3.0 V, 125 C) and fast (3.6 V, -40 C) corners; `--update` also copies them to
lib/liberty/ (the committed copies are rewritten only then).

What is simulated (all on the kpex 2.5D CC extracted netlist, reusing
pair_audit.library.sim for extraction, netlist conversion, models and corners):
- combinational arcs: every input pair to every output pair whose output the
  Verilog model makes depend on it; for each setting of the other inputs that
  sensitises the arc (from the model) one transient. A bench holds 25 copies
  of the cell, one per (input slew, output load), each driven by its own
  ideal differential ramp (20-80 % of the differential swing = the slew) with
  the load capacitance on both output pins. timing_sense from the model; a
  non-unate arc (XOR) takes the worse of its sensitising settings.
- edge histories: an output edge depends on what the cell did before (the
  HBTs' self-heating, rth x cth about 5 ns, and slowly settling nodes). Each
  delay and transition entry is the larger of two histories: 'settled' (the
  input held for ever: the transient starts from the operating point; a long
  run of equal bits) and 'after' (the opposite input edge's ramp ended GAP =
  150 ps before this edge's ramp starts). A bench switches its input at 20 ps
  and back GAP after that ramp ended; it runs twice, the input starting low
  and high, so each output edge is measured from both histories, each read
  from its input ramp's start to GAP after the ramp's end. Measured on the
  extracted cml_and2_1, B_P->Z_P (A = 1) fall, typ 20 ps / 5 fF: 12.20 ps
  settled, 9.86 ps after (the tables held the latter until issue 25). The
  Liberty header states this corner's range over every arc at 20 ps / 5 fF.
- latches and flip-flops (cells with sim.clocks): D->Q while transparent (as
  above, clock held at its enable level), CK->Q (rising_edge of the enable;
  histories: the clock stopped low since the operating point, with Q held and
  D at its new value, then CK rises; and Q 700 ps after its opposite edge.
  CK->Q grows with the low phase before the edge, so a running clock's
  shorter low phase is not the worst: cml_dlatch_1 typ 20 ps / 5 fF 11.96 ps
  after a 150 ps low phase, 12.94 after 2 ns, 13.91 after 20 ns, 14.13 from
  the operating point), and
  setup and hold of D against the closing (falling) CK edge: one bench per
  (CK slew, D slew) with copies of the latch at D-to-CK offsets. Setup: latest
  D edge whose D->Q delay is at most 10 % above the transparent D->Q delay and
  whose value is captured; hold: earliest D edge after the CK edge whose
  glitch on Q stays within 10 % of the differential swing of the glitch that
  the CK edge alone causes. Both interpolated between offsets. A latch's
  setup and hold are the larger of a settled D edge and one GAP after the
  opposite D edge, a flip-flop's come from a settled D (cons_bench says why).
- input capacitance: AC (1 GHz) at the operating point, each pin driven
  alone, averaged over the pin's two logic states; VB included.
- power: the static supply current x VCC (CML draws its tail and follower
  currents all the time) as cell_leakage_power; no internal_power tables.
Fill cells (no spec.yaml, only VCC/VSS): area, pg_pins, zero leakage.
The bias cell (spec kind: bias): area, pg_pins, its own supply current as
leakage (feeding its rated load, pair_audit.library.bias) and the VB output pin, no arcs.

Differential pins (one logical signal per pair): each pair is two Liberty
pins naming each other with `complementary_pin`. Only the _P input pin is
timed: a _N input pin is a load (capacitance) with no arcs and no setup/hold
of its own, and every arc starts at a _P input. A _N output pin is the
complement of its _P pin: function the negation, the same arcs from the _P
inputs with the opposite sense (its rise is the _P pin's fall). So a block
that inverts a signal by crossing the wires of a pair (Q_N into D_P) is timed
through the driving cell's _N output, and a _P/_N pair never gives STA two
independent signals (no D_N->Q combinational arc through a latch, no clock on
CK_N). Delays are measured on the differential signal (its zero crossing =
50 %, transitions 20-80 % of the differential swing). Latches get a latch
group (enable CK_P, data_in D_P), flip-flops an ff group (clocked_on CK_P).
Units: time 1ps, capacitance 1fF, voltage 1V, current 1mA, leakage power 1mW.
"""
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pair_audit import BUILD_DIR, CELLS_DIR, ROOT
from pair_audit.kit import InputError, pdk_root
from pair_audit.runs import cpus
from pair_audit.library import sim as S
from pair_audit.library.cells import cell_kind
from pair_audit.library import iface_liberty as IL
from pair_audit.library.iface_liberty import CMOS_SLEWS

SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0]      # ps, 20-80 % differential
LOADS = [1.0, 2.0, 5.0, 10.0, 20.0]        # fF on each output pin
CSLEWS = [5.0, 20.0, 80.0]                 # ps, constraint tables (CK x D)
N_OFFSETS = 16                             # latch copies per D direction and slew pair


def offsets(cslew, dslew, n=N_OFFSETS):
    """D edge minus CK edge (ps) to simulate: a window that widens with the
    slews (the CK ramp starts cslew/1.2 before its 50 % point, and the D->Q
    pushout starts there; measured boundaries on cml_dlatch_1 lie inside)."""
    lo, hi = -(15.0 + 0.6 * cslew + 0.2 * dslew), 10.0 + 0.35 * dslew + 0.1 * cslew
    return [round(lo + (hi - lo) * k / (n - 1), 3) for k in range(n)]


def offsets_ff(cslew, dslew, n=N_OFFSETS + 8):
    """As offsets() for a flip-flop, the window 30 ps further early: its setup
    is the master's D->QM settling before the rising CK edge (measured on
    cml_dff_1 at CK/D 5 ps, typ: CK->Q pushout 12 % at -18 ps)."""
    lo, hi = -(45.0 + 0.6 * cslew + 0.2 * dslew), 10.0 + 0.35 * dslew + 0.1 * cslew
    return [round(lo + (hi - lo) * k / (n - 1), 3) for k in range(n)]
NOMINAL = (20.0, 5.0)                      # (slew ps, load fF) for reports/checks
CORNER_NAMES = ("typ", "slow", "fast")
LIB_DIR = ROOT / "lib/liberty"
OUT_DIR = BUILD_DIR / "liberty"
SETUP_PUSHOUT = 0.10
HOLD_GLITCH = 0.10


def lib_name(corner):
    return f"pair_audit_{corner}"


# --------------------------------------------------------------------------- cells

def library_cells():
    """(characterised cells, fill cells) in cells/: a fill cell's Verilog has only
    VCC/VSS; another cell is characterised if it has spec.yaml (and a CDL)."""
    chars, fills = [], []
    for d in sorted(CELLS_DIR.iterdir()):
        if not d.is_dir() or not (d / f"{d.name}.v").is_file():
            continue
        ports = S.verilog_ports((d / f"{d.name}.v").read_text(), d.name)
        if set(p.upper() for p in ports) <= {"VCC", "VSS"}:
            fills.append(d.name)
        elif (d / "spec.yaml").is_file() and cell_kind(d.name) == "logic":
            chars.append(d.name)
    return chars, fills


def is_bias_cell(name):
    """A bias cell (spec kind: bias, cml_bias_1): VB out, no logic, no arcs."""
    import yaml
    p = CELLS_DIR / name / "spec.yaml"
    return p.is_file() and (yaml.safe_load(p.read_text()) or {}).get("kind") == "bias"


def bias_cells():
    return sorted(d.name for d in CELLS_DIR.iterdir() if d.is_dir() and is_bias_cell(d.name))


def bias_data(name, corner, work):
    """(area, static supply current mA of the bias cell itself) at a corner, the
    bias cell feeding its rated load (pair_audit.library.bias)."""
    from pair_audit.library import bias
    c = S.CORNERS[corner]
    r = bias.sweep([(c["hbt"], c["res"])], [c["temp"]], [c["vcc"]], name, Path(work) / name / "bias")[0]
    return cell_area(name, Path(work) / name)[0], r["ibias"] * 1e3, r["vb"]


def cell_area(name, work):
    """Area (um2) from the built GDS's boundary (prBoundary 189/4), else its bbox."""
    from pair_audit.library.cells import build_cell
    import klayout.db as kdb
    gds = build_cell(name, Path(work) / "gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    li = ly.find_layer(189, 4)
    box = top.dbbox_per_layer(li) if li is not None else top.dbbox()
    if box.empty():
        box = top.dbbox()
    return round(box.width() * box.height(), 4), gds


def has_layout(name):
    return (CELLS_DIR / name / "layout.py").is_file()


# --------------------------------------------------------------------------- model

def truth(cell, work):
    """Combinational truth table from the Verilog model: {input bits tuple: {out: bit}}."""
    ins = [i for i in cell.inputs if i not in cell.clocks]
    combos = [tuple((k >> j) & 1 for j in range(len(ins))) for k in range(2 ** len(ins))]
    hold = {c: 1 for c in cell.clocks}
    ev, samples = [], []
    for n, combo in enumerate(combos):
        for c, b in hold.items():
            ev.append((n * 100, c, b))
        for i, b in zip(ins, combo):
            ev.append((n * 100, i, b))
        samples.append(n * 100 + 50)
    got = S.run_model(cell, ev, samples, cell.outputs, work)
    return ins, {combo: {o: got[o][n] for o in cell.outputs} for n, combo in enumerate(combos)}


def out_bits(table, vals):
    """Model outputs {out: bit} for input values vals {input: bit} (clocks at
    their enable level); table = truth(...)."""
    ins, tt = table
    return tt[tuple(vals[i] for i in ins)]


def comb_arcs(cell, work, table=None):
    """[(input, output, sense, [conditions {other input: bit}])] from the model
    (clock inputs held at 1, i.e. a latch transparent)."""
    ins, tt = table or truth(cell, work)
    arcs = []
    for k, i in enumerate(ins):
        for o in cell.outputs:
            pos, neg = [], []
            for combo, outs in tt.items():
                if combo[k] != 0:
                    continue
                hi = combo[:k] + (1,) + combo[k + 1:]
                a, b = outs[o], tt[hi][o]
                cond = {x: combo[j] for j, x in enumerate(ins) if j != k}
                cond.update({c: 1 for c in cell.clocks})
                if a == 0 and b == 1:
                    pos.append(cond)
                elif a == 1 and b == 0:
                    neg.append(cond)
            if pos and neg:
                arcs.append((i, o, "non_unate", pos + neg))
            elif pos:
                arcs.append((i, o, "positive_unate", pos))
            elif neg:
                arcs.append((i, o, "negative_unate", neg))
    return arcs


# --------------------------------------------------------------------------- benches

def _levels(cell, base, vcc):
    hi = vcc - cell.level(base) * S._si(cell.sim.get("vbe", 0.88))
    return hi, hi - cell.swing


def _ramp_pts(t0, tf, a, b):
    return [(t0, a), (t0 + tf, b)]


class Deck:
    """One ngspice deck: copies of a cell with sources, loads and probes."""

    def __init__(self, cell, corner, netlist_text, title):
        self.cell = cell
        self.cname = corner
        self.c = cell.corner(corner)
        self.vcc = self.c["vcc"]
        self.text = netlist_text
        self.title = title
        self.lines, self.probes, self.nodeset, self.ic = [], [], [], []
        self.nsrc = 0


    def load_outputs(self, k, io, load, bits=None, hold=False):
        """Name copy k's output nodes (into io) and load each side with `load` fF.
        bits {output: initial logic value} (from the Verilog model) sets the
        operating-point guess of the output nodes at their levels, as
        sim.Bench does. Without it an emitter-follower output starts at 0 V
        under a base near VCC (self-heating NaN in the first iteration); with
        Sparse 1.3, gmin and source stepping then failed on cml_ef_1's 25-copy
        slow bench ("Timestep too small"), with the guesses they converged.
        hold: the levels are held (.ic) while the operating point is solved,
        for a sequential cell's CK->Q bench (clk_bench: CK low, so a latch, a
        flip-flop's slave and a divider hold their state and have several DC
        solutions). Measured on the flip-flops, which have three: from the
        guesses alone the operating point of cml_dff_1 at slow, cml_dff_2 at typ and slow and cml_div2_1 at slow was the
        balanced one (Q_P = Q_N), so the first CK edge set Q and no Q edge came
        from a settled state. Released at t = 0, Q moves from the spec's levels
        to its own within about 20 ps (0.300 -> 0.291 V differential,
        cml_dff_2 typ)."""
        outs = {}
        for o in self.cell.outputs:
            outs[o] = io[o] = f"o{k}_{o.lower()}"
            self.lines.append(f"Cl{k}{o}p {outs[o]}_p 0 {load:g}f")
            self.lines.append(f"Cl{k}{o}n {outs[o]}_n 0 {load:g}f")
            if bits is not None:
                hi, lo = _levels(self.cell, o, self.vcc)
                vp, vn = (hi, lo) if bits[o] else (lo, hi)
                guess = [f"v({outs[o]}_p)={vp:.4g}", f"v({outs[o]}_n)={vn:.4g}"]
                if hold:
                    self.ic += guess
                else:
                    self.nodeset += guess
        return outs
    def diff_source(self, name, pts_p):
        """Differential source: pts_p are (t, 'hi'|'lo') for the P side at levels (hi, lo)."""
        raise NotImplementedError

    def src(self, node, value):
        self.nsrc += 1
        if isinstance(value, list):
            self.lines.append(f"V{self.nsrc} {node} 0 {S._pwl(value)}")
        else:
            self.lines.append(f"V{self.nsrc} {node} 0 {value:.6g}")

    def diff_pwl(self, cell, base, node, states, t_edges_fs):
        """states: initial bit then bits after each edge; edges: [(t start, full ramp)]."""
        hi, lo = _levels(cell, base, self.vcc)
        lv = lambda b: (hi, lo) if b else (lo, hi)
        p, n = [(0.0, lv(states[0])[0])], [(0.0, lv(states[0])[1])]
        for (t0, tf), a, b in zip(t_edges_fs, states, states[1:]):
            p += [(t0, lv(a)[0]), (t0 + tf, lv(b)[0])]
            n += [(t0, lv(a)[1]), (t0 + tf, lv(b)[1])]
        self.src(f"{node}_p", p)
        self.src(f"{node}_n", n)
        self.nodeset += [f"v({node}_p)={lv(states[0])[0]:.4g}", f"v({node}_n)={lv(states[0])[1]:.4g}"]

    def diff_dc(self, cell, base, node, bit):
        hi, lo = _levels(cell, base, self.vcc)
        self.src(f"{node}_p", hi if bit else lo)
        self.src(f"{node}_n", lo if bit else hi)

    def inst(self, name, conn, vcc="vcc"):
        self.lines.append(S.instance_line(name, self.cell, conn, vcc, lambda p: f"bias_{p.lower()}"))

    def write(self, d, analysis, saves):
        d = Path(d)
        d.mkdir(parents=True, exist_ok=True)
        # KLU instead of ngspice's default Sparse 1.3. Measured on the same
        # netlists: every number of both Liberty files identical; the operating
        # point of a 25/36-copy bench at the slow corner (gmin stepping) takes
        # 3 s instead of 40 s (cml_dlatch_1 setup/hold bench 57 s -> 7.6 s CPU);
        # and benches whose operating point Sparse did not find at all
        # (cml_ef_1 at VB 1.88 V, cml_and2_1 after its redraw: "Timestep too
        # small" at the initial point) converge.
        S.write_spiceinit(d, klu=True)
        c = self.c
        biases = {p: self.cell.bias_value(p, self.cname) for p in self.cell.bias}
        deck = [f"* pair-audit liberty: {self.title}, corner {self.cname}",
                f".lib cornerHBT.lib {c['hbt']}",
                f".lib cornerRES.lib {c['res']}",
                ".include cell.sp",
                f".temp {c['temp']}",
                ".options method=gear reltol=1e-4",
                *([".nodeset " + " ".join(self.nodeset)] if self.nodeset else []),
                *([".ic " + " ".join(self.ic)] if self.ic else []),
                f"Vvcc vcc 0 {c['vcc']}",
                *[f"Vbias_{p.lower()} bias_{p.lower()} 0 {v}" for p, v in biases.items()],
                *self.lines,
                ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                *analysis,
                "quit", ".endc", ".end", ""]
        (d / "cell.sp").write_text(self.text)
        (d / "bench.cir").write_text("\n".join(deck))
        return d / "bench.cir"


def _tf(slew_ps):
    """Full ramp (0-100 %) for a 20-80 % slew."""
    return slew_ps * 1e-12 / 0.6


def _conn_io(cell, inst_nodes):
    conn = {}
    for base, node in inst_nodes.items():
        conn[f"{base}_P"], conn[f"{base}_N"] = f"{node}_p", f"{node}_n"
    return conn


TRAN_STEP, TRAN_MAXSTEP = 0.5e-12, 1e-12   # s: .tran print step and maximum internal step


def _tran(deck, tstop, nodes):
    return [f"tran {TRAN_STEP:.4g} {tstop:.6g} 0 {TRAN_MAXSTEP:.4g}",
            "wrdata waves.txt " + " ".join(f"v({n})" for n in nodes)]


def _diff(w, node):
    return [a - b for a, b in zip(w[f"v({node}_p)"], w[f"v({node}_n)"])]


def _cross(t, y, level, t_from, t_to, direction):
    """First time in [t_from, t_to] where y crosses level in direction (+1/-1)."""
    for k in range(1, len(t)):
        if t[k] < t_from:
            continue
        if t[k - 1] > t_to:
            break
        a, b = y[k - 1] - level, y[k] - level
        if direction > 0 and a < 0 <= b or direction < 0 and a > 0 >= b:
            return t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a) if b != a else t[k]
    return None


def _edge(t, y, t0, t1, tin):
    """Output edge between t0 (input edge start) and t1 (next input edge):
    (direction, delay from tin, 20-80 % transition) in seconds, or None."""
    y0 = S._interp(t, y, t0)
    y1 = S._interp(t, y, t1)
    if abs(y1 - y0) < 0.05:
        return None
    dr = 1 if y1 > y0 else -1
    x50 = _cross(t, y, 0.0, t0 - 200e-12, t1, dr)
    x20 = _cross(t, y, y0 + 0.2 * (y1 - y0), t0 - 200e-12, t1, dr)
    x80 = _cross(t, y, y0 + 0.8 * (y1 - y0), t0 - 200e-12, t1, dr)
    if None in (x50, x20, x80):
        return None
    return dr, x50 - tin, x80 - x20


GAP = 150e-12      # s: history 'after': the opposite input edge's ramp ended GAP before this one starts
HISTORIES = ("settled", "after")


def comb_bench(cell, corner, text, inp, cond, d, slews=SLEWS, loads=LOADS, table=None, start=0):
    """Bench for input `inp` with the other inputs at `cond`; returns (deck path, meta).
    The input starts at `start`: the transient starts from the operating point,
    so its first edge comes from a settled state (history 'settled': a long
    run of equal bits, the HBTs' self-heating and every slow node at rest);
    it switches back GAP after that ramp ended (history 'after'). With start 0
    the settled edge is the input's rise, with start 1 its fall: the library
    runs both and keeps the larger of the two histories per table entry.
    table: truth(...) of the cell (for the outputs' initial guesses)."""
    bits = out_bits(table, {**cond, inp: start}) if table else None
    dk = Deck(cell, corner, text, f"{cell.name} {inp} ({cond}), from {start}")
    for x, b in cond.items():
        dk.diff_dc(cell, x, f"hold_{x.lower()}", b)
    t0 = 20e-12
    tstop = t0 + 2 * (_tf(max(slews)) + GAP)
    inst, nodes = [], []
    k = 0
    for s in slews:
        for cl in loads:
            tf = _tf(s)
            t1 = t0 + tf + GAP
            node = f"i{k}"
            dk.diff_pwl(cell, inp, node, [start, 1 - start, start], [(t0, tf), (t1, tf)])
            io = {inp: node}
            for x in cond:
                io[x] = f"hold_{x.lower()}"
            outs = dk.load_outputs(k, io, cl, bits)
            nodes += [f"{n}_{pol}" for n in outs.values() for pol in "pn"]
            dk.inst(f"d{k}", _conn_io(cell, io))
            # each output edge is read from its input ramp's start to GAP after the ramp's end
            inst.append({"slew": s, "load": cl, "outs": outs,
                         "edges": [(t0, t1, t0 + tf / 2, "settled"), (t1, t1 + tf + GAP, t1 + tf / 2, "after")]})
            k += 1
    deck = dk.write(d, _tran(dk, tstop, nodes), nodes)
    return deck, {"kind": "comb", "inp": inp, "cond": cond, "start": start, "inst": inst, "tstop": tstop}


def new_result():
    return {"rise": {}, "fall": {}, "history": {e: {h: {} for h in HISTORIES} for e in ("rise", "fall")}}


def put_edge(r, edge, key, val, hist):
    """Record an output edge (delay, transition) at key = (slew, load): each of
    r[edge][key] and r['history'][edge][hist][key] keeps the larger delay and
    the larger transition of the edges recorded there."""
    for dst in (r[edge], r["history"][edge][hist]):
        old = dst.get(key)
        dst[key] = val if old is None else (max(old[0], val[0]), max(old[1], val[1]))


def merge_results(a, b):
    """a and b (new_result() shapes) merged into a: the larger of each entry."""
    for edge in ("rise", "fall"):
        for hist in HISTORIES:
            for key, val in b["history"][edge][hist].items():
                put_edge(a, edge, key, val, hist)
    return a


def measure_edges(w, meta):
    """{out: new_result()} from the output edges each instance lists as
    (window start, window end, input 50 % time, history); delays and
    transitions in ps."""
    t = w["time"]
    res = {}
    for it in meta["inst"]:
        for o, node in it["outs"].items():
            y = _diff(w, node)
            r = res.setdefault(o, new_result())
            for a, b, tin, hist in it["edges"]:
                e = _edge(t, y, a, b, tin)
                if e is None:
                    continue
                dr, dl, tr = e
                put_edge(r, "rise" if dr > 0 else "fall", (it["slew"], it["load"]), (dl * 1e12, tr * 1e12), hist)
    return res


def seq_bits(cell, table, data_vals, q0):
    """Operating-point guess of the outputs of a latch or flip-flop bench: a
    latch's Q from the model (transparent), a flip-flop's Q = its D (the state
    a rising CK edge leaves), a divider's Q = q0 (either state is a DC solution;
    the guess picks the one the bench starts from)."""
    if seq_kind(cell) == "ff":
        q = data_vals[cell_data(cell)[0]] if cell_data(cell) else q0
        return {o: q for o in cell.outputs}
    return out_bits(table, data_vals)


def cell_data(cell):
    return [x for x in cell.inputs if x not in cell.clocks]


def clk_bench(cell, corner, text, ck, data, d, dslew=20.0, slews=SLEWS, loads=LOADS, table=None, start=0):
    """CK->Q, both Q edges, in the two histories of every table entry:
    - 'settled': the clock stopped low since the operating point (a stopped or
      slow clock: the longest low phase there is) with Q held at `start` and D
      (the first data input; the data held at 1) at 1 - start all along; CK
      rises at r1 and Q goes to 1 - start (a divider, no data input: toggles);
    - 'after': CK falls at r1 + T, D returns to `start` at r1 + 2T, CK rises at
      r1 + 3T and Q goes back to `start`, 3T after the opposite Q edge (T = the
      slowest CK ramp + 100 ps).
    The same waveform serves a latch (transparent while CK high), a flip-flop
    (Q takes D at the rising CK edge) and a divider. Q is held at `start` while
    the operating point is solved (Deck.load_outputs, hold): with CK low a
    latch, a flip-flop's slave and a divider hold their state and have several
    DC solutions. The CK->Q delay grows with the low phase before the edge
    (cml_dlatch_1 typ 20 ps / 5 fF, measured: 11.96 ps after a 150 ps low
    phase, 12.94 after 2 ns, 13.91 after 20 ns, 14.13 from the operating point),
    so the stopped clock is the pessimistic settled history."""
    bits = None
    if table:
        bits = seq_bits(cell, table, {**({data[0]: start} if data else {}), **{x: 1 for x in data[1:]}}, start)
    dk = Deck(cell, corner, text, f"{cell.name} {ck}->Q, from {start}")
    tfmax = _tf(max(slews))
    tfd = _tf(dslew)
    T = tfmax + 100e-12
    r1 = 20e-12
    f1, b1, r2 = r1 + T, r1 + 2 * T, r1 + 3 * T
    tstop = r2 + T
    inst, nodes = [], []
    k = 0
    for x in data[1:]:
        dk.diff_dc(cell, x, f"hold_{x.lower()}", 1)
    dnode = "dd"
    if data:
        dk.diff_pwl(cell, data[0], dnode, [1 - start, start], [(b1, tfd)])
    for s in slews:
        for cl in loads:
            tf = _tf(s)
            node = f"c{k}"
            dk.diff_pwl(cell, ck, node, [0, 1, 0, 1], [(r1, tf), (f1, tf), (r2, tf)])
            io = {ck: node, **({data[0]: dnode} if data else {})}
            for x in data[1:]:
                io[x] = f"hold_{x.lower()}"
            outs = dk.load_outputs(k, io, cl, bits, hold=True)
            nodes += [f"{n}_{pol}" for n in outs.values() for pol in "pn"]
            dk.inst(f"d{k}", _conn_io(cell, io))
            edges = [(r1, r2, r1 + tf / 2, "settled"), (r2, tstop, r2 + tf / 2, "after")]
            inst.append({"slew": s, "load": cl, "edges": edges, "outs": outs})
            k += 1
    deck = dk.write(d, _tran(dk, tstop, nodes), nodes)
    return deck, {"kind": "clk", "inst": inst, "start": start}


def cons_bench(cell, corner, text, ck, data, d, cslew, dslew, offs=None, load=NOMINAL[1], table=None,
               history="settled"):
    """Setup/hold: copies of the latch, CK high then falling at tck; D edge
    (both directions) at tck + offset. Reference copies with D far before.
    A flip-flop (seq_kind 'ff') checks against the rising CK edge: CK starts
    low, rises at t1 (Q takes the old D), falls at t2 and rises at tck; the
    reference copies' D changes between t1 and t2 (the master is open after t2).

    History of the swept D edge: 'settled' (D held since the operating point)
    or, latches only, 'after' (the opposite D edge's ramp ended GAP before this
    one starts; CK's fall moves GAP + the D ramp later to make room). The
    reference copies (D far before: the transparent D->Q delay) and the CK-alone
    copies stay settled in both. Which one is pessimistic, measured on the
    extracted cells with these benches (CK/D slews in ps; D rising, settled vs
    after; the falling D agrees; a flip-flop's after D: D pulsed high 60 ps
    after its first CK edge, back GAP before the swept edge):
    - setup: the settled D, in every case measured (cml_dlatch_1 typ 20/20
      16.85 vs 10.81 ps, 80/80 14.46 vs 10.10, slow 20/20 17.77 vs 15.54, fast
      5/80 13.75 vs 9.82; cml_dff_1 typ 20/20 22.75 vs 21.45, slow 20/20 29.21
      vs 26.98, fast 5/20 23.17 vs 21.35; cml_dff_2 typ 5/5 13.19 vs 12.89): a
      D edge from rest reaches Q later, as the combinational arcs' settled
      edges do;
    - hold: on a latch the D edge after the opposite one (4.00 vs 3.63, 11.14
      vs 9.91, 4.89 vs 4.62, 4.61 vs 3.26 at the same points: a faster D
      disturbs Q more); on a flip-flop the settled D again (cml_dff_1 -7.80 vs
      -8.20, -8.87 vs -8.92, -8.64 vs -8.77; cml_dff_2 -3.86 vs -3.87).
    So the library runs both histories for a latch and keeps the larger setup
    and hold, and the settled one alone for a flip-flop (its bench, 52 copies,
    is the library's largest, and the 'after' history would not fit before its
    first CK edge at 80 ps slews without lengthening it)."""
    ff = seq_kind(cell) == "ff"
    after = history == "after"
    if after and ff:
        raise ValueError("cons_bench: a flip-flop's setup/hold use the settled D (see the docstring)")
    dk = Deck(cell, corner, text, f"{cell.name} setup/hold CK {cslew} ps, D {dslew} ps, D {history}")
    tfc, tfd = _tf(cslew), _tf(dslew)
    if ff:
        t1 = 50e-12 + tfc
        t2 = t1 + 250e-12
        tck = t2 + 250e-12 + tfd
        t_ref = t2 + 50e-12
    else:
        tck = 200e-12 + tfd + ((GAP + tfd) if after else 0.0)  # CK 50 % crossing
        t_ref = 40e-12
    if offs is None:
        offs = offsets_ff(cslew, dslew) if ff else offsets(cslew, dslew)
    # until GAP after the latest D ramp ends (tck + 300 ps before: setup/hold within 0.01 ps, 10 % fewer steps)
    tstop = tck + max(offs) * 1e-12 + tfd / 2 + GAP
    din = data[0]
    for x in data[1:]:
        dk.diff_dc(cell, x, f"hold_{x.lower()}", 1)
    ckn = "ck"
    if ff:
        dk.diff_pwl(cell, ck, ckn, [0, 1, 0, 1], [(t1 - tfc / 2, tfc), (t2 - tfc / 2, tfc), (tck - tfc / 2, tfc)])
    else:
        dk.diff_pwl(cell, ck, ckn, [1, 0], [(tck - tfc / 2, tfc)])
    inst, nodes = [], []
    k = 0
    o = cell.outputs[0]
    for new in (1, 0):
        for off in [None, "never"] + list(offs):
            tD = (t_ref if off is None else tstop + 10e-12 if off == "never" else tck + off * 1e-12)  # D 50 % crossing
            node = f"d{k}"
            d0 = 1 - new
            if off == "never":  # CK kick-back alone: the glitch baseline
                dk.diff_dc(cell, din, node, 1 - new)
            elif after and off is not None:
                d0 = new
                dk.diff_pwl(cell, din, node, [new, 1 - new, new], [(tD - tfd / 2 - GAP - tfd, tfd), (tD - tfd / 2, tfd)])
            else:
                dk.diff_pwl(cell, din, node, [1 - new, new], [(tD - tfd / 2, tfd)])
            io = {ck: ckn, din: node}
            for x in data[1:]:
                io[x] = f"hold_{x.lower()}"
            bits = seq_bits(cell, table, {din: d0, **{x: 1 for x in data[1:]}}, d0) if table else None
            outs = dk.load_outputs(k, io, load, bits, hold=ff)
            nodes += [f"{outs[o]}_p", f"{outs[o]}_n"]
            dk.inst(f"x{k}", _conn_io(cell, io))
            inst.append({"new": new, "off": off, "tD": tD, "node": outs[o]})
            k += 1
    deck = dk.write(d, _tran(dk, tstop, nodes), nodes)
    return deck, {"kind": "cons", "inst": inst, "tck": tck, "tstop": tstop, "cslew": cslew, "dslew": dslew,
                  "out": o, "ff": ff, "t_from": (t2 if ff else None), "history": history}


def _interp_cross(xs, ys, level):
    """x where the piecewise-linear (xs, ys) first crosses level (ys rising through it)."""
    for k in range(1, len(xs)):
        a, b = ys[k - 1] - level, ys[k] - level
        if (a <= 0 < b) or (a >= 0 > b):
            return xs[k - 1] + (xs[k] - xs[k - 1]) * (-a) / (b - a)
    return None


def measure_cons(w, meta):
    """{'setup': {'rise': ps, 'fall': ps}, 'hold': {...}} (rise = D rising)."""
    t = w["time"]
    tck, tstop = meta["tck"], meta["tstop"]
    out = {"setup": {}, "hold": {}}
    for new in (1, 0):
        rows = [it for it in meta["inst"] if it["new"] == new]
        ref = next(it for it in rows if it["off"] is None)
        yr = _diff(w, ref["node"])
        dsw = abs(S._interp(t, yr, tstop))  # settled differential amplitude
        want = 1 if new else -1
        ff = meta.get("ff")
        # transparent D->Q delay of the reference copy (a flip-flop: its CK->Q delay)
        if ff:
            x = _cross(t, yr, 0.0, tck - 50e-12, tstop, want)
            if x is None:
                raise S.SimError("flip-flop reference copy did not take D at the CK edge")
            dq0 = x - tck
        else:
            x = _cross(t, yr, 0.0, ref["tD"] - 100e-12, tck, want)
            if x is None:
                raise S.SimError("latch reference copy did not follow D")
            dq0 = x - ref["tD"]
        def glitch_of(y, t_from):
            ks = [j for j in range(len(t)) if t[j] >= t_from]
            return max(0.0, max(y[j] * want + dsw for j in ks) / (2 * dsw))
        base = next(it for it in rows if it["off"] == "never")
        g0 = glitch_of(_diff(w, base["node"]), (meta["t_from"] if ff else tck - 100e-12))
        offs, push, glitch = [], [], []
        for it in rows:
            if it["off"] in (None, "never"):
                continue
            y = _diff(w, it["node"])
            final = S._interp(t, y, tstop) * want
            xq = _cross(t, y, 0.0, (meta["t_from"] if ff else it["tD"] - 100e-12), tstop, want)
            captured = final > 0.5 * dsw and xq is not None
            # pushout: (D->Q delay) / transparent delay - 1; large when not captured
            # (a flip-flop: (CK->Q delay) / the reference's CK->Q delay - 1)
            if ff:
                p = (xq - tck) / dq0 - 1.0 if captured else 10.0
            else:
                p = (xq - it["tD"]) / dq0 - 1.0 if captured else 10.0
            # glitch: deepest excursion of Q toward the new value after tD, as a
            # fraction of the differential swing (2 * amplitude); 1 when flipped
            t_g = meta["t_from"] if ff else min(it["tD"], tck) - 100e-12
            dev = glitch_of(y, t_g) - g0 if not captured else 1.0
            offs.append(it["off"])
            push.append(p)
            glitch.append(min(dev, 1.0))
        # setup: offsets ascending; pushout rises past SETUP_PUSHOUT at -setup
        xs = _interp_cross(offs, push, SETUP_PUSHOUT)
        xh = _interp_cross(offs, [-g for g in glitch], -HOLD_GLITCH)
        if xs is None or xh is None:
            raise S.SimError(f"setup/hold search range {offs[0]}..{offs[-1]} ps does not bracket the boundary (CK {meta['cslew']} ps, D {meta['dslew']} ps)")
        key = "rise" if new else "fall"
        out["setup"][key] = -xs
        out["hold"][key] = xh
    return out


def cap_bench(cell, corner, text, d, freq=1e9):
    """Operating point and 1 GHz AC: each input pin alone, both states; VB.
    Also the supply current per state."""
    dk = Deck(cell, corner, text, f"{cell.name} input capacitance and static current")
    ins = list(cell.inputs)
    jobs = []
    k = 0
    for pin in ins:
        for pol in ("P", "N"):
            for st in (0, 1):
                jobs.append((pin, pol, st))
    for bp in cell.bias:
        jobs.append((bp, None, 1))
    prints = []
    for pin, pol, st in jobs:
        conn = {}
        for x in ins:
            hi, lo = _levels(cell, x, dk.vcc)
            b = st if x == pin else 1
            vp, vn = (hi, lo) if b else (lo, hi)
            for side, v in (("P", vp), ("N", vn)):
                node = f"n{k}_{x.lower()}_{side.lower()}"
                conn[f"{x}_{side}"] = node
                ac = " ac 1" if (x == pin and side == pol) else ""
                dk.lines.append(f"Vs{k}{x}{side} {node} 0 dc {v:.6g}{ac}")
        for o in cell.outputs:
            conn[f"{o}_P"], conn[f"{o}_N"] = f"n{k}_{o.lower()}_p", f"n{k}_{o.lower()}_n"
        if pol is None:
            node = f"n{k}_bias"
            dk.lines.append(f"Vs{k}b {node} 0 dc {cell.bias_value(pin, corner):.6g} ac 1")
            conn[pin] = node
            src = f"vs{k}b"
        else:
            src = f"vs{k}{pin}{pol}".lower()
        dk.lines.append(f"Vcc{k} vcc{k} 0 {dk.vcc}")
        dk.inst(f"c{k}", conn, vcc=f"vcc{k}")
        prints.append((pin, pol, st, src, f"vcc{k}"))
        k += 1
    an = ["op"]
    an += [f"print i({v})" for *_, v in prints]
    an += [f"ac lin 1 {freq:g} {freq:g}"]
    an += [f"print imag(i({s}))" for _, _, _, s, _ in prints]
    deck = dk.write(d, an, [])
    return deck, {"kind": "cap", "prints": prints, "freq": freq}


def measure_cap(log, meta):
    vals = {}
    for m in re.finditer(r"^\s*(?:imag\()?i\(([\w.]+)\)\)?\s*=\s*([-+\d.eE]+)", log, re.M):
        vals.setdefault(m.group(1).lower(), []).append(float(m.group(2)))
    caps, icc = {}, []
    w = 2 * math.pi * meta["freq"]
    for pin, pol, st, src, vcc in meta["prints"]:
        ic = vals.get(vcc)
        ia = vals.get(src)
        if not ic or not ia:
            raise S.SimError(f"capacitance bench: no value for {src}/{vcc}")
        icc.append(-ic[0])
        name = pin if pol is None else f"{pin}_{pol}"
        caps.setdefault(name, []).append(abs(ia[-1]) / w * 1e15)
    return {"cap_fF": {k: sum(v) / len(v) for k, v in caps.items()},
            "cap_rise_fall": {k: (min(v), max(v)) for k, v in caps.items()},
            "icc_mA": 1e3 * sum(icc) / len(icc), "icc_states_mA": [1e3 * x for x in icc]}


def _deck_hash(deck):
    import hashlib
    h = hashlib.sha256()
    for f in ("bench.cir", "cell.sp"):
        h.update((deck.parent / f).read_bytes())
    return h.hexdigest()


_OP_FAILED = ("operating point could not be simulated", "transient op failed")


def _ngspice(cir):
    """ngspice -b on a deck file in its folder: (return code, log without the r3_cmc 'vmax' warnings, seconds)."""
    import subprocess
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    wv = cir.parent / "waves.txt"
    if wv.exists():
        wv.unlink()
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", cir.name], cwd=cir.parent, capture_output=True, text=True,
                       env=env, timeout=3600)
    log = "\n".join(ln for ln in (p.stdout + p.stderr).splitlines() if "vmax" not in ln.lower())
    return p.returncode, log, time.time() - t0


def run_deck(deck, reuse=False):
    """ngspice on a deck; returns (waves dict or log text, seconds). With reuse,
    a finished run of an identical deck (same bench.cir and cell.sp) in the
    same folder is read back instead of simulated again.
    When the operating point fails from the deck's output guesses (.nodeset),
    the same deck runs once more without them (bench_free.cir; measured:
    cml_buf_1's 25-copy bench at slow with A starting high converges only so,
    through gmin stepping, to the state the guesses named)."""
    stamp = deck.parent / "deck.sha256"
    if reuse and stamp.is_file() and stamp.read_text() == _deck_hash(deck):
        wv = deck.parent / "waves.txt"
        return (S.read_waves(wv) if wv.is_file() else (deck.parent / "ngspice.log").read_text()), 0.0
    if stamp.exists():
        stamp.unlink()
    text = deck.read_text()
    rc, log, dt = _ngspice(deck)
    last = log
    init = deck.parent / ".spiceinit"
    if "timestep too small" in log.lower() and init.is_file() and "option klu" in init.read_text():
        # KLU's initial operating point fails on a few benches whose Sparse one
        # converges (measured: cml_dff_2 at slow with VB 1.530, 1.550, 1.555 V but
        # not 1.540, 1.545, 1.562 V; Sparse at all of them); the two solvers give
        # the same numbers (Deck.write): the deck once more with ngspice's default
        init.write_text(init.read_text().replace("option klu\n", ""))
        rc, last, dt2 = _ngspice(deck)
        log, dt = log + "\n* KLU's operating point failed: run again with Sparse\n" + last, dt + dt2
    if any(x in last.lower() for x in _OP_FAILED) and "\n.nodeset " in text:
        free = deck.with_name("bench_free.cir")
        free.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith(".nodeset ")) + "\n")
        rc, last, dt2 = _ngspice(free)
        log, dt = log + "\n* operating point failed from the output guesses: bench_free.cir without them\n" + last, dt + dt2
    (deck.parent / "ngspice.log").write_text(log)
    if rc != 0:
        err = [ln for ln in log.splitlines() if "error" in ln.lower() or "too small" in ln.lower()]
        raise S.SimError(f"ngspice failed on {deck}: {err[0] if err else log.splitlines()[-1:]}")
    wv = deck.parent / "waves.txt"
    if "wrdata" in text and (not wv.is_file() or "aborted" in last):
        err = [ln for ln in log.splitlines() if "abort" in ln.lower() or "too small" in ln.lower() or "error" in ln.lower()]
        raise S.SimError(f"ngspice transient failed on {deck}: {err[0] if err else 'no waves'}")
    stamp.write_text(_deck_hash(deck))
    return (S.read_waves(wv) if wv.is_file() else log), dt


# --------------------------------------------------------------------------- characterisation

def netlist_of(cell, kind, work, gds=None):
    text, hbts, info = S.cell_netlist(cell, kind, work, gds)
    return text, info


def plan_cell(cell, corner, text, work):
    """List of (key, deck, meta) for one cell and corner: every arc's bench
    once per history (input or D starting low and high; a latch's setup/hold
    once per D history)."""
    d = Path(work) / cell.name / corner
    tasks = []
    deck, meta = cap_bench(cell, corner, text, d / "cap")
    tasks.append(("cap", deck, meta))
    table = truth(cell, d / "model")
    for inp, o, sense, conds in comb_arcs(cell, d / "model", table):
        for n, cond in enumerate(conds):
            if any(x == inp for x in cell.clocks):
                continue
            for start in (0, 1):
                deck, meta = comb_bench(cell, corner, text, inp, cond, d / f"arc_{inp}_{o}_{n}_{start}", table=table,
                                        start=start)
                meta.update(out=o, sense=sense)
                tasks.append((f"comb:{inp}:{o}:{n}:{start}", deck, meta))
    for ck in cell.clocks:
        data = cell_data(cell)
        for start in (0, 1):
            deck, meta = clk_bench(cell, corner, text, ck, data, d / f"clk_{ck}_{start}", table=table, start=start)
            tasks.append((f"clk:{ck}:{start}", deck, meta))
        if not data:            # a divide-by-2: no data input, no setup/hold
            continue
        for hist in (("settled",) if seq_kind(cell) == "ff" else HISTORIES):
            for cs in CSLEWS:
                for ds in CSLEWS:
                    deck, meta = cons_bench(cell, corner, text, ck, data, d / f"cons_{ck}_{cs:g}_{ds:g}_{hist}", cs, ds,
                                            table=table, history=hist)
                    tasks.append((f"cons:{ck}:{cs}:{ds}:{hist}", deck, meta))
    return tasks


def _table(dct, key_index):
    return [[dct[(s, l)][key_index] for l in LOADS] for s in SLEWS]


def check_histories(name, what, r, keys):
    """Every (slew, load) of both output edges measured in both histories, else SimError."""
    for edge in ("rise", "fall"):
        for hist in HISTORIES:
            missing = [k for k in keys if k not in r["history"][edge][hist]]
            if missing:
                raise S.SimError(f"{name}: {what}: no {edge} edge from the {hist} state at (slew, load) "
                                 f"{missing[:3]}{' ...' if len(missing) > 3 else ''}")


def history_cost(r, key):
    """{edge: (settled delay, after delay)} at key = (slew, load), ps."""
    h = r["history"]
    return {e: (h[e]["settled"][key][0], h[e]["after"][key][0]) for e in ("rise", "fall")}


def assemble(cell, results):
    """Per-cell characterisation data from the task results: each delay and
    transition entry the larger over the arc's sensitising settings and the
    two histories."""
    keys = [(s, l) for s in SLEWS for l in LOADS]
    data = {"arcs": [], "clock_arcs": [], "constraints": {}}
    data.update(results["cap"][1])
    merged, clocked = {}, {}
    for key, (meta, res) in sorted(results.items()):
        if meta["kind"] == "comb":
            o = meta["out"]
            r = res.get(o)
            if r is None:
                raise S.SimError(f"{cell.name}: arc {meta['inp']}->{o} ({meta['cond']}): no output edge")
            m = merged.setdefault((meta["inp"], o), {"sense": meta["sense"], "res": new_result()})
            merge_results(m["res"], r)
        elif meta["kind"] == "clk":
            ck = key.split(":")[1]
            for o, r in res.items():
                merge_results(clocked.setdefault((ck, o), new_result()), r)
    for (i, o), m in merged.items():
        r = m["res"]
        check_histories(cell.name, f"arc {i}->{o}", r, keys)
        data["arcs"].append({"from": i, "to": o, "sense": m["sense"],
                             "cell_rise": _table(r["rise"], 0), "rise_transition": _table(r["rise"], 1),
                             "cell_fall": _table(r["fall"], 0), "fall_transition": _table(r["fall"], 1),
                             "history": history_cost(r, NOMINAL)})
    for (ck, o), r in clocked.items():
        check_histories(cell.name, f"{ck}->{o}", r, keys)
        data["clock_arcs"].append({"from": ck, "to": o,
                                   "cell_rise": _table(r["rise"], 0), "rise_transition": _table(r["rise"], 1),
                                   "cell_fall": _table(r["fall"], 0), "fall_transition": _table(r["fall"], 1),
                                   "history": history_cost(r, NOMINAL)})
    for key, (meta, res) in sorted(results.items()):
        if meta["kind"] == "cons":
            _, ck, cs, ds, _hist = key.split(":")
            c = data["constraints"].setdefault(ck, {})
            for typ in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    t = c.setdefault(typ, {}).setdefault(edge, {})
                    k = (float(cs), float(ds))
                    t[k] = max(t.get(k, res[typ][edge]), res[typ][edge])
    return data


def deck_cost(deck, meta):
    """Relative cost of a deck, to run the longest first: copies x devices per
    copy x transient length in maximum steps (an operating point alone: small)."""
    text = deck.read_text()
    copies = len(re.findall(r"^X", text, re.M))
    devices = len(re.findall(r"^[XMQR]", (deck.parent / "cell.sp").read_text(), re.M | re.I))
    m = re.search(r"^tran \S+ (\S+) 0 (\S+)", text, re.M)
    steps = float(m.group(1)) / float(m.group(2)) if m else 20.0
    return copies * devices * steps


def run_tasks(tasks, jobs, one, key=lambda t: deck_cost(t[3], t[4])):
    """Run one(task) for every task on `jobs` threads, the costliest first
    (key(task), by default deck_cost of a (corner, cell, key, deck, meta) task);
    returns the results in task order. The results do not depend on the order
    or on jobs: every deck is simulated alone by a single-threaded ngspice."""
    order = sorted(range(len(tasks)), key=lambda k: -key(tasks[k]))
    out = [None] * len(tasks)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for k, r in zip(order, ex.map(lambda k: one(tasks[k]), order)):
            out[k] = r
    return out


def plan_cells(names, corners, kind, work, jobs, log=print, reuse=False):
    """Netlists of the cells and their (corner, cell, key, deck, meta) tasks; returns (tasks, cells, kinds, areas)."""
    work = Path(work)
    if work.exists() and not reuse:
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    cells = {n: S.Cell(n) for n in names}
    t0 = time.time()
    texts, kinds, areas = {}, {}, {}

    # GDS first, one at a time (the kit's PCell code is not thread-safe)
    gdss = {}
    for n in names:
        if has_layout(n):
            areas[n], gdss[n] = cell_area(n, work / n)

    def prep(n):
        k = kind if has_layout(n) else "schematic"
        text, info = netlist_of(cells[n], k, work / n, gdss.get(n))
        return n, text, k, areas.get(n)

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for n, text, k, area in ex.map(prep, names):
            texts[n], kinds[n], areas[n] = text, k, area
    if names:
        log(f"netlists ({', '.join(f'{n}: {kinds[n]}' for n in names)}) in {time.time() - t0:.0f} s")
    tasks = []
    for c in corners:
        for n in names:
            for key, deck, meta in plan_cell(cells[n], c, texts[n], work):
                tasks.append((c, n, key, deck, meta))
    return tasks, cells, kinds, areas


def run_task(task, reuse=False):
    """ngspice on one task's deck and its measurement: (corner, cell, key, meta, result, seconds)."""
    c, n, key, deck, meta = task
    out, dt = run_deck(deck, reuse)
    if meta["kind"] in ("comb", "clk"):
        res = measure_edges(out, meta)
    elif meta["kind"] == "cons":
        res = measure_cons(out, meta)
    else:
        res = measure_cap(out, meta)
    return c, n, key, meta, res, dt


def finish_cells(names, corners, cells, kinds, areas, done):
    """{corner: {cell: data}} from run_task results."""
    results = {c: {n: {} for n in names} for c in corners}
    for c, n, key, meta, res, dt in done:
        results[c][n][key] = (meta, res)
    out = {c: {n: assemble(cells[n], results[c][n]) for n in names} for c in corners}
    for c in corners:
        for n in names:
            out[c][n]["netlist"] = kinds[n]
            out[c][n]["area"] = areas[n]
    return out


# --------------------------------------------------------------------------- Liberty writer

def _fmt(x):
    return f"{x:.4f}".rstrip("0").rstrip(".") if abs(x) < 1e4 else f"{x:.1f}"


def _values(rows, ind):
    body = (", \\\n" + ind + "  ").join('"' + ", ".join(f"{v:.3f}" for v in r) + '"' for r in rows)
    return f"{ind}values ( \\\n{ind}  {body} );"


def _tables(arc, ind, swap, template="delay_5x5"):
    out = []
    names = [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")]
    for a, b in names:
        for lib_key, src_key in ((a, b if swap else a), (b, a if swap else b)):
            out.append(f"{ind}{lib_key} ({template}) {{")
            out.append(_values(arc[src_key], ind + "  "))
            out.append(f"{ind}}}")
    return out


_FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}


def verilog_function(cell):
    """Liberty function of each output pin (from the cell's 'logic' or the Verilog assigns)."""
    src = S._strip_comments(cell.verilog.read_text())
    f = {}
    for m in re.finditer(r"assign\s+(\w+)\s*=\s*(.+?);", src):
        f[m.group(1)] = " ".join(_lib_expr(m.group(2)).split())
    return f


def _lib_expr(e):
    """A Verilog expression as a Liberty function: ~ & | as ! * +, and a
    select c ? a : b (optionally negated as a whole) as (c * a) + (!c * b)."""
    e = e.strip()
    neg = False
    if e.startswith("~(") and e.endswith(")"):
        neg, e = True, e[2:-1].strip()
    m = re.fullmatch(r"(.+?)\?(.+?):(.+)", e)
    if m:
        c, a, b = (_lib_expr(x) for x in m.groups())
        e = f"(({c}) * ({a}) + !({c}) * ({b}))"
    else:
        e = e.replace("~", "!").replace("&", "*").replace("|", "+")
    return f"!({e})" if neg else e


SEQ_FF = ("dff", "div2")


def seq_kind(cell):
    """'ff' (edge-triggered: flip-flop, divider), 'latch', or None (combinational)."""
    if not cell.clocks:
        return None
    return "ff" if cell.spec.get("function") in SEQ_FF else "latch"


def history_extremes(data, idata):
    """[(settled / after - 1, 'cell arc edge', settled ps, after ps)] of every
    arc's output edges at NOMINAL (slew, load), from the characterisation data."""
    out = []
    for n, d in sorted(data.items()):
        for a in d["arcs"] + d["clock_arcs"]:
            for edge, (st, af) in sorted(a["history"].items()):
                out.append((st / af - 1, f"{n} {a['from']}_P->{a['to']}_P {edge}", st, af))
    for n, d in sorted(idata.items()):
        a = d["arc"]
        for edge, (st, af) in sorted(a["history"].items()):
            out.append((st / af - 1, f"{n} {a['from']}->{a['to']} {edge}", st, af))
    return out


def history_lines(data, idata, corner):
    """Header comment lines: which histories the tables hold and what the settled edge costs."""
    ex = history_extremes(data, idata)
    L = [" Histories: each delay and transition entry is the larger of two histories of its edge:",
         " settled (the input held for ever: the transient starts from the operating point, HBT",
         " self-heating and slow nodes at rest; CK->Q: the clock stopped low since the operating",
         " point with Q held and D at its new value, the pessimistic one of the clock's histories) and",
         f" after (the opposite input edge's ramp ended {GAP * 1e12:g} ps before this edge's ramp starts;",
         f" CK->Q: the opposite Q edge {3 * (_tf(max(SLEWS)) + 100e-12) * 1e12:.0f} ps before; the interface cells:",
         " " + ", ".join(f"{n} {t * 1e12:g} ps" for n, t in sorted(IL.SETTLE.items())) +
         ", once their output edge is complete). Each bench runs once per start state."]
    if ex:
        hi, lo = max(ex), min(ex)
        nom = f"{NOMINAL[0]:g} ps / {NOMINAL[1]:g} fF"
        L += [f" At {nom}, corner {corner}, the settled edge's delay against the after one's: from {lo[0]:+.1%}",
              f" ({lo[1]}: {lo[2]:.2f} vs {lo[3]:.2f} ps) to {hi[0]:+.1%} ({hi[1]}: {hi[2]:.2f} vs {hi[3]:.2f} ps)."]
    return L


def write_liberty(corner, data, cells, fills, stamp=None, biases=None, ifaces=None):
    """ifaces: ({cell: data}, {cell: iface_liberty.Iface}) of the interface cells at this corner."""
    c = S.CORNERS[corner]
    idata, icells = ifaces or ({}, {})
    vdd = next((d["vdd"] for d in idata.values()), None)
    name = lib_name(corner)
    stamp = stamp or time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime())
    oc = f"{corner}_{str(c['vcc']).replace('.', 'p')}V_{c['temp']}C"
    L = []
    kinds = {n: d["netlist"] for n, d in sorted({**data, **idata}.items())}
    L += ["/*",
          f" pair-audit SiGe CML cells, IHP SG13G2, corner {corner}: {c['hbt']}/{c['res']}/{c['mos']}, {c['vcc']} V, {c['temp']} C.",
          " Generated by `pair-audit liberty` (pair_audit/library/liberty.py) from ngspice simulations of",
          " each cell's netlist: " + ", ".join(f"{n} {k}" for n, k in kinds.items()) + ".",
          " (extracted = klayout-pex 2.5D CC of the cell's GDS; schematic = the hand CDL, used only",
          " while a cell has no layout yet.)",
          " Units: time 1ps, capacitance 1fF, voltage 1V, current 1mA, leakage power 1mW.",
          " Differential pins: one logical signal per pair X_P/X_N (each names the other with",
          " complementary_pin). Only _P inputs are timed; a _N input is a load without arcs or",
          " checks. A _N output is the complement of its _P output: negated function, the same",
          " arcs from the _P inputs with the opposite sense (its rise being the _P pin's fall).",
          " Delays: differential zero crossing to differential zero",
          " crossing; transitions: 20-80 % of the differential swing; input slew likewise.",
          " Loads: capacitance on each output pin (the same on its complement).",
          *history_lines(data, idata, corner),
          " Power: CML draws its bias currents all the time: cell_leakage_power = static",
          " supply current x VCC; no internal_power tables (switching adds little).",
          " VB: tail/current-source bias input, no timing arcs; the bias cell cml_bias_1 drives it.",
          *([" Interface cells (pair_audit/library/iface_liberty.py): a kit CMOS pin (cmos2cml_1's A, cml2cmos_1's Z)",
             f" is single-ended at 0 / VDD ({vdd:g} V here, the kit's Liberty voltage at this corner): delay",
             " from / to VDD/2, slew and transition 20-80 % of VDD; cml2cmos_1 has pg_pins VCC, VDD and VSS",
             " and its Z is related to VDD."] if idata else []),
          f" Latch constraints: setup = D->Q pushout {SETUP_PUSHOUT:.0%} over transparent; hold = Q glitch",
          f" {HOLD_GLITCH:.0%} of the differential swing beyond the CK edge's own kick-back; both against",
          " the closing (falling) CK edge, each the larger of a settled D edge and one 150 ps after",
          " the opposite D edge; flip-flops (ff group): the same criteria on the CK->Q delay and",
          " glitch, against the sampling (rising) CK edge, from a settled D (the larger setup and",
          " hold in every case measured, liberty.cons_bench).",
          "*/",
          f"library ({name}) {{",
          '  comment : "pair-audit SiGe CML library (IHP SG13G2), characterised with ngspice";',
          f'  date : "{stamp}";',
          '  revision : "1";',
          "  delay_model : table_lookup;",
          '  time_unit : "1ps";',
          '  voltage_unit : "1V";',
          '  current_unit : "1mA";',
          '  pulling_resistance_unit : "1kohm";',
          '  leakage_power_unit : "1mW";',
          "  capacitive_load_unit (1, ff);",
          "  nom_process : 1;",
          f"  nom_voltage : {c['vcc']};",
          f"  nom_temperature : {c['temp']};",
          f"  operating_conditions ({oc}) {{",
          "    process : 1;",
          f"    voltage : {c['vcc']};",
          f"    temperature : {c['temp']};",
          "  }",
          f"  default_operating_conditions : {oc};",
          f"  voltage_map (VCC, {c['vcc']});",
          *([f"  voltage_map (VDD, {vdd:g});"] if vdd is not None else []),
          "  voltage_map (VSS, 0);",
          "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
          "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
          "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
          "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
          "  slew_derate_from_library : 1;",
          "  default_cell_leakage_power : 0;",
          "  default_fanout_load : 1;",
          f"  default_max_transition : {max(SLEWS):g};",
          "  lu_table_template (delay_5x5) {",
          "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;",
          '    index_1 ("' + ", ".join(f"{x:g}" for x in SLEWS) + '");',
          '    index_2 ("' + ", ".join(f"{x:g}" for x in LOADS) + '");',
          "  }",
          *(["  /* a kit CMOS input (cmos2cml_1's A): slews 20-80 % of VDD */",
             "  lu_table_template (delay_cmos_5x5) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             '    index_1 ("' + ", ".join(f"{x:g}" for x in CMOS_SLEWS) + '");',
             '    index_2 ("' + ", ".join(f"{x:g}" for x in LOADS) + '");',
             "  }"] if idata else []),
          f"  lu_table_template (constraint_{len(CSLEWS)}x{len(CSLEWS)}) {{",
          "    variable_1 : related_pin_transition;",
          "    variable_2 : constrained_pin_transition;",
          '    index_1 ("' + ", ".join(f"{x:g}" for x in CSLEWS) + '");',
          '    index_2 ("' + ", ".join(f"{x:g}" for x in CSLEWS) + '");',
          "  }"]
    ctemp = f"constraint_{len(CSLEWS)}x{len(CSLEWS)}"
    pg = ["    pg_pin (VCC) {", "      pg_type : primary_power;", "      voltage_name : VCC;", "    }",
          "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for n in sorted(data):
        d, cell = data[n], cells[n]
        funcs = verilog_function(cell)
        pw = d["icc_mA"] * c["vcc"]
        L += [f"  cell ({n}) {{",
              f"    /* netlist: {d['netlist']}; static supply current {d['icc_mA']:.4f} mA */",
              f"    area : {_fmt(d['area'])};",
              f"    cell_leakage_power : {_fmt(pw)};",
              "    leakage_power () {",
              f"      value : {_fmt(pw)};",
              "      related_pg_pin : VCC;",
              "    }", *pg]
        if cell.clocks:
            ck = cell.clocks[0]
            dat = [x for x in cell.inputs if x not in cell.clocks]
            if seq_kind(cell) == "ff":
                nxt = f"{dat[0]}_P" if dat else "IQN"   # a divide-by-2 toggles
                L += ["    ff (IQ, IQN) {", f'      clocked_on : "{ck}_P";', f'      next_state : "{nxt}";', "    }"]
            else:
                L += ["    latch (IQ, IQN) {", f'      enable : "{ck}_P";', f'      data_in : "{dat[0]}_P";', "    }"]
        for i in cell.inputs:
            for pol in ("P", "N"):
                pin = f"{i}_{pol}"
                lo, hi = d["cap_rise_fall"][pin]
                L += [f"    pin ({pin}) {{", "      direction : input;",
                      f'      complementary_pin : "{i}_{"N" if pol == "P" else "P"}";',
                      "      related_power_pin : VCC;", "      related_ground_pin : VSS;",
                      f"      capacitance : {_fmt(d['cap_fF'][pin])};",
                      f"      rise_capacitance : {_fmt(d['cap_fF'][pin])};",
                      f"      fall_capacitance : {_fmt(d['cap_fF'][pin])};"]
                if i in cell.clocks and pol == "P":
                    L += ["      clock : true;"]
                if pol == "P" and i not in cell.clocks and cell.clocks:
                    ck = cell.clocks[0]
                    cd = d["constraints"][ck]
                    # the checking edge: a latch closes on the falling CK_P edge,
                    # a flip-flop samples on the rising one
                    edge_word = "rising" if seq_kind(cell) == "ff" else "falling"
                    for typ in ("setup", "hold"):
                        L += ["      timing () {", f'        related_pin : "{ck}_P";',
                              f"        timing_type : {typ}_{edge_word};"]
                        for lk, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                            tab = [[cd[typ][edge][(cs, ds)] for ds in CSLEWS] for cs in CSLEWS]
                            L += [f"        {lk} ({ctemp}) {{", _values(tab, "          "), "        }"]
                        L += ["      }"]
                L += ["    }"]
        for bp in cell.bias:
            L += [f"    pin ({bp}) {{", "      direction : input;",
                  "      related_power_pin : VCC;", "      related_ground_pin : VSS;",
                  f"      capacitance : {_fmt(d['cap_fF'][bp])};", "    }"]
        for o in cell.outputs:
            for pol in ("P", "N"):
                pin = f"{o}_{pol}"
                L += [f"    pin ({pin}) {{", "      direction : output;",
                      f'      complementary_pin : "{o}_{"N" if pol == "P" else "P"}";',
                      "      related_power_pin : VCC;", "      related_ground_pin : VSS;",
                      f"      max_capacitance : {max(LOADS):g};"]
                if cell.clocks:
                    L += [f'      function : "{"IQ" if pol == "P" else "IQN"}";']
                elif pin in funcs:
                    L += [f'      function : "{funcs[pin]}";']
                for arc in d["arcs"]:
                    if arc["to"] != o:
                        continue
                    sense = arc["sense"] if pol == "P" else _FLIP[arc["sense"]]
                    L += ["      timing () {", f'        related_pin : "{arc["from"]}_P";',
                          f"        timing_sense : {sense};", "        timing_type : combinational;"]
                    L += _tables(arc, "        ", swap=(pol == "N"))
                    L += ["      }"]
                for arc in d["clock_arcs"]:
                    if arc["to"] != o:
                        continue
                    L += ["      timing () {", f'        related_pin : "{arc["from"]}_P";',
                          "        timing_type : rising_edge;"]
                    L += _tables(arc, "        ", swap=(pol == "N"))
                    L += ["      }"]
                L += ["    }"]
        L += ["  }"]
    for n in sorted(idata):
        L += IL.liberty_cell(icells[n], idata[n], corner, _fmt, _values, _tables)
    for n, (area, icc, vb) in sorted((biases or {}).items()):
        pw = icc * c["vcc"]
        L += [f"  cell ({n}) {{",
              f"    /* bias cell: VB {vb:.3f} V feeding its rated load; its own supply current {icc:.4f} mA */",
              f"    area : {_fmt(area)};", "    dont_touch : true;",
              f"    cell_leakage_power : {_fmt(pw)};",
              "    leakage_power () {", f"      value : {_fmt(pw)};", "      related_pg_pin : VCC;", "    }", *pg,
              "    pin (VB) {", "      direction : output;",
              "      related_power_pin : VCC;", "      related_ground_pin : VSS;",
              f"      max_capacitance : {1000:g};", "    }", "  }"]
    for n, area in sorted(fills.items()):
        L += [f"  cell ({n}) {{", "    /* fill: no devices */", f"    area : {_fmt(area)};",
              "    dont_touch : true;", "    dont_use : true;",
              "    cell_leakage_power : 0;", *pg, "  }"]
    L += ["}", ""]
    return "\n".join(L)


# --------------------------------------------------------------------------- compare (exact)

_DATE = re.compile(r"\s*date\s*:")
_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
_NUM = re.compile(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?")


def _places(lines):
    """For each line of a Liberty text, where it is: cell, pin, arc, table and row."""
    cell = pin = arc = table = None
    row = 0
    out = []
    for ln in lines:
        if m := re.match(r"\s*cell \((\w+)\)", ln):
            cell, pin, arc, table = m.group(1), None, None, None
        elif m := re.match(r"\s*pin \((\w+)\)", ln):
            pin, arc, table = m.group(1), None, None
        elif m := re.match(r'\s*related_pin : "(\w+)"', ln):
            arc, table = m.group(1), None
        elif m := re.match(r"\s*(\w+) \((\w+)\) \{", ln):
            if m.group(1) in _TABLES:
                table, row = f"{m.group(1)} ({m.group(2)})", 0
        place = " ".join(x for x in (cell and f"cell {cell}", pin and f"pin {pin}", arc and f"from {arc}") if x)
        if table and re.match(r'\s*"[-+\d., ]+"', ln):     # a row of the table's values
            row += 1
            place += f" {table} row {row}"
        out.append(place or "library header")
    return out


def compare(committed, fresh, limit=20):
    """Differences between two Liberty texts, every line but the date line
    compared as printed (the regeneration is deterministic, so the committed
    file must equal it): [] when equal, else at most `limit` messages naming
    the place (cell, pin, related pin, table and row) and the numbers as
    printed in each (committed vs regenerated)."""
    a = [ln for ln in committed.splitlines() if not _DATE.match(ln)]
    b = [ln for ln in fresh.splitlines() if not _DATE.match(ln)]
    if a == b:
        return []
    msgs = []
    if len(a) != len(b) or [_NUM.sub("#", x) for x in a] != [_NUM.sub("#", x) for x in b]:
        import difflib
        d = [x for x in difflib.unified_diff(a, b, "committed", "regenerated", lineterm="", n=1)][2:]
        return ["structure differs (first lines of the diff, committed -/regenerated +):"] + d[:limit]
    places = _places(a)
    ndiff = 0
    for k, (x, y) in enumerate(zip(a, b)):
        if x == y:
            continue
        for j, (u, v) in enumerate(zip(_NUM.findall(x), _NUM.findall(y))):
            if u != v:
                ndiff += 1
                if len(msgs) < limit:
                    msgs.append(f"line {k + 1}: {places[k]}, number {j + 1}: {u} vs {v}")
    if ndiff > len(msgs):
        msgs.append(f"... {ndiff} numbers differ in all")
    return msgs


# --------------------------------------------------------------------------- Liberty reader (own format)

def parse_groups(text):
    """Minimal Liberty parser: nested (kind, name, attrs, children)."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tok = re.compile(r'\s*(?:(\w+)\s*\(([^)]*)\)\s*\{|(\})|(\w+)\s*:\s*("[^"]*"|[^;]*);|(\w+)\s*\(([^)]*)\)\s*;)', re.S)
    root = ("root", "", {}, [])
    stack = [root]
    pos = 0
    while pos < len(text):
        m = tok.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                break
            raise InputError(f"Liberty parse error near: {text[pos:pos + 60]!r}")
        pos = m.end()
        if m.group(1):
            g = (m.group(1), m.group(2).strip().strip('"'), {}, [])
            stack[-1][3].append(g)
            stack.append(g)
        elif m.group(3):
            stack.pop()
        elif m.group(4):
            stack[-1][2][m.group(4)] = m.group(5).strip().strip('"')
        else:
            stack[-1][2].setdefault(m.group(6), []).append(m.group(7))
    return root


def lib_table(path, cell, pin, related, which):
    """2D table (list of rows) of `which` (cell_rise...) on pin from related."""
    root = parse_groups(Path(path).read_text())
    lib = root[3][0]
    for g in lib[3]:
        if g[0] == "cell" and g[1] == cell:
            for p in g[3]:
                if p[0] == "pin" and p[1] == pin:
                    for tm in p[3]:
                        if tm[0] == "timing" and tm[2].get("related_pin") == related:
                            for tb in tm[3]:
                                if tb[0] == which:
                                    vals = tb[2]["values"][0]
                                    rows = re.findall(r'"([^"]*)"', vals)
                                    return [[float(x) for x in r.split(",")] for r in rows]
    raise InputError(f"{path}: no {which} of {cell}/{pin} from {related}")


def lib_cells(path):
    root = parse_groups(Path(path).read_text())
    return [g[1] for g in root[3][0][3] if g[0] == "cell"]


# --------------------------------------------------------------------------- arc check

def check_arc(lib_path, cell_name, corner, kind="extracted", work=None, slew=NOMINAL[0], load=NOMINAL[1],
              tol=0.10, text=None):
    """Re-simulate the first combinational arc (or the CK->Q arc of a latch) of
    a cell at one (slew, load) with a single copy of the cell, as the library
    does: every sensitising setting of the arc, each from both histories
    (input or D starting low and high), the larger delay of each edge; compare
    the rise and fall delays with the Liberty table. Returns a dict with 'ok'."""
    cell = S.Cell(cell_name)
    work = Path(work or OUT_DIR / "check") / cell_name / corner
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    if text is None:
        text, _ = netlist_of(cell, kind if has_layout(cell_name) else "schematic", work)
    si, li = SLEWS.index(slew), LOADS.index(load)
    table = truth(cell, work / "model")
    res = new_result()
    if cell.clocks:
        inp, o = cell.clocks[0], cell.outputs[0]
        for start in (0, 1):
            deck, meta = clk_bench(cell, corner, text, inp, cell_data(cell), work / f"bench{start}", slews=[slew],
                                   loads=[load], table=table, start=start)
            merge_results(res, measure_edges(run_deck(deck)[0], meta)[o])
    else:
        inp, o, sense, conds = comb_arcs(cell, work / "model", table)[0]
        for n, cond in enumerate(conds):
            for start in (0, 1):
                deck, meta = comb_bench(cell, corner, text, inp, cond, work / f"bench{n}_{start}", slews=[slew],
                                        loads=[load], table=table, start=start)
                merge_results(res, measure_edges(run_deck(deck)[0], meta)[o])
    out = {"cell": cell_name, "corner": corner, "arc": f"{inp}_P->{o}_P", "slew": slew, "load": load,
           "edges": {}, "ok": True}
    for edge in ("rise", "fall"):
        sim_v = res[edge][(slew, load)][0]
        lib_v = lib_table(lib_path, cell_name, f"{o}_P", f"{inp}_P", f"cell_{edge}")[si][li]
        err = abs(lib_v - sim_v) / abs(sim_v)
        out["edges"][edge] = {"sim_ps": sim_v, "lib_ps": lib_v, "rel_err": err}
        if err > tol:
            out["ok"] = False
    return out


# --------------------------------------------------------------------------- sta

def sta_read(lib_paths, work=None):
    """Run OpenSTA read_liberty on the files; returns (ok, output)."""
    import subprocess
    import tempfile
    work = Path(work or tempfile.mkdtemp(prefix="sta_"))
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / "read.tcl"
    tcl.write_text("".join(f"read_liberty {Path(p).resolve()}\n" for p in lib_paths) +
                   'puts "PAIR_AUDIT_READ_OK"\nexit\n')
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    out = p.stdout + p.stderr
    ok = p.returncode == 0 and "PAIR_AUDIT_READ_OK" in out and not re.search(r"warning|error", out, re.I)
    return ok, out


# --------------------------------------------------------------------------- driver

def generate(out_dir=None, corners=CORNER_NAMES, kind="extracted", jobs=None, names=None, log=print,
             stamp=None, reuse=False):
    """Characterise and write the Liberty files into out_dir; returns their paths and the data."""
    out_dir = Path(out_dir or OUT_DIR)
    out_dir.mkdir(parents=True, exist_ok=True)
    chars, fills = library_cells()
    ifs = IL.interface_cells()
    if names:
        known = chars + fills + bias_cells() + ifs
        bad = [n for n in names if n not in known]
        if bad:
            raise InputError(f"unknown cell(s): {', '.join(bad)} (known: {', '.join(known)})")
        chars = [n for n in chars if n in names]
        fills = [n for n in fills if n in names]
        ifs = [n for n in ifs if n in names]
    if not chars and not ifs:
        raise InputError("no cell to characterise")
    if ifs and kind != "extracted":
        raise InputError(f"the interface cells ({', '.join(ifs)}) are characterised on their extraction only")
    t0 = time.time()
    jobs = jobs or cpus()   # one thread per ngspice (OMP_NUM_THREADS=1)
    # the logic and the interface cells' benches in one pool, the costliest first
    tasks, cells, kinds, areas = plan_cells(chars, corners, kind, out_dir / "work", jobs, log, reuse)
    icells, iareas, itasks = {}, {}, []
    if ifs:
        icells, _, iareas, itasks = IL.plan(ifs, corners, out_dir / "work" / "iface", jobs=jobs)
    log(f"{len(tasks) + len(itasks)} ngspice runs, {jobs} at a time")
    t1 = time.time()
    done = run_tasks([("logic", *t) for t in tasks] + [("iface", *t) for t in itasks], jobs,
                     lambda t: (t[0], (run_task if t[0] == "logic" else IL.run_task)(t[1:], reuse)),
                     key=lambda t: deck_cost(t[4], t[5]))
    log(f"simulated in {time.time() - t1:.0f} s (sum of runs {sum(r[-1] for _, r in done):.0f} s)")
    data = finish_cells(chars, corners, cells, kinds, areas, [r for k, r in done if k == "logic"])
    idata = IL.finish(ifs, corners, icells, iareas, [r for k, r in done if k == "iface"]) if ifs else \
        {c: {} for c in corners}
    fill_area = {n: cell_area(n, out_dir / "work" / n)[0] for n in fills}
    bnames = [n for n in bias_cells() if not names or n in names]
    paths = {}
    for c in corners:
        biases = {n: bias_data(n, c, out_dir / "work") for n in bnames}
        text = write_liberty(c, data[c], cells, fill_area, stamp, biases, (idata[c], icells))
        p = out_dir / f"{lib_name(c)}.lib"
        p.write_text(text)
        paths[c] = p
    summ = {c: {n: summary_numbers(data[c][n], cells[n], c) for n in data[c]} for c in corners}
    for c in corners:
        for n, d in idata[c].items():
            si, li = (CMOS_SLEWS if icells[n].in_kind == "cmos" else SLEWS).index(NOMINAL[0]), LOADS.index(NOMINAL[1])
            a = d["arc"]
            summ[c][n] = {"arcs": [{"arc": f"{a['from']}->{a['to']}", "rise": a["cell_rise"][si][li],
                                    "fall": a["cell_fall"][si][li]}], "icc_mA": d["icc_mA"], "idd_mA": d["idd_mA"],
                          "area": d["area"], "cap_fF": d["cap_fF"], "netlist": d["netlist"]}
    (out_dir / "characterisation.json").write_text(json.dumps(summ, indent=1))
    log(f"Liberty written in {time.time() - t0:.0f} s: " + ", ".join(str(p) for p in paths.values()))
    return paths, data


def summary_numbers(d, cell, corner):
    si, li = SLEWS.index(NOMINAL[0]), LOADS.index(NOMINAL[1])
    arcs = []
    for a in d["arcs"]:
        arcs.append({"arc": f"{a['from']}->{a['to']}", "rise": a["cell_rise"][si][li], "fall": a["cell_fall"][si][li]})
    for a in d["clock_arcs"]:
        arcs.append({"arc": f"{a['from']}->{a['to']} (edge)", "rise": a["cell_rise"][si][li], "fall": a["cell_fall"][si][li]})
    return {"arcs": arcs, "icc_mA": d["icc_mA"], "area": d["area"], "cap_fF": d["cap_fF"], "netlist": d["netlist"]}


def add_arguments(p):
    p.add_argument("--cell", action="append", help="only this cell (repeatable); default: every cell")
    p.add_argument("--corner", action="append", choices=CORNER_NAMES, help="corner (repeatable); default all three")
    p.add_argument("--netlist", choices=("extracted", "schematic"), default="extracted")
    p.add_argument("--out", help=f"output folder (default {OUT_DIR.relative_to(ROOT)})")
    p.add_argument("--jobs", type=int, help="ngspice runs at once (default nproc: each ngspice runs on one thread)")
    p.add_argument("--update", action="store_true",
                   help=f"copy the regenerated files to {LIB_DIR.relative_to(ROOT)} (the committed copies); with "
                        "--cell only those cells' groups are replaced, the rest of the committed files stays")
    p.add_argument("--reuse", action="store_true",
                   help="keep the work folder and reuse finished runs of identical decks (a development aid)")
    p.add_argument("--check", action="store_true",
                   help="no characterisation: read the committed files into sta and re-simulate one arc per cell")


def run(args):
    if args.check:
        paths = [LIB_DIR / f"{lib_name(c)}.lib" for c in (args.corner or CORNER_NAMES)]
        for p in paths:
            if not p.is_file():
                raise InputError(f"no {p}: run pair-audit liberty --update first")
        ok, out = sta_read(paths)
        print(f"sta read_liberty: {'clean' if ok else 'WARNINGS/ERRORS'}")
        if not ok:
            print(out)
        bad = 0 if ok else 1
        for p, c in zip(paths, args.corner or CORNER_NAMES):
            for n in lib_cells(p):
                if n.startswith("cml_fill") or is_bias_cell(n) or (args.cell and n not in args.cell):
                    continue
                if n in IL.interface_cells():
                    w = OUT_DIR / "check" / n / c
                    r = IL.check_arc(p, n, c, IL.netlist(IL.Iface(n), w)[0], w)
                else:
                    r = check_arc(p, n, c, args.netlist)
                e = r["edges"]
                print(f"{c} {n} {r['arc']}: rise sim {e['rise']['sim_ps']:.2f} lib {e['rise']['lib_ps']:.2f}, "
                      f"fall sim {e['fall']['sim_ps']:.2f} lib {e['fall']['lib_ps']:.2f}  {'ok' if r['ok'] else 'MISMATCH'}")
                bad |= 0 if r["ok"] else 1
        return bad
    if args.update and args.netlist != "extracted":
        raise InputError("--update writes the library from extracted netlists: drop --netlist")
    corners = args.corner or list(CORNER_NAMES)
    paths, _ = generate(args.out, corners, args.netlist, args.jobs, args.cell, reuse=args.reuse)
    ok, out = sta_read(list(paths.values()))
    print(f"sta read_liberty: {'clean' if ok else 'WARNINGS/ERRORS'}")
    if not ok:
        print(out)
        return 1
    if args.update:
        LIB_DIR.mkdir(parents=True, exist_ok=True)
        for c, p in paths.items():
            dest = LIB_DIR / p.name
            if args.cell and dest.is_file():
                # only these cells: their groups replace the committed ones, the rest
                # of the committed file (header, other cells) stays as it is
                dest.write_text(splice_cells(dest.read_text(), p.read_text(), args.cell))
                print(f"updated {dest}: cell(s) {', '.join(args.cell)}")
            else:
                shutil.copy(p, dest)
                print(f"updated {dest}")
    return 0


def _cell_groups(text):
    """{cell name: (start, end)} of the top-level cell groups of a Liberty text
    (from the line's indentation to the closing brace's newline)."""
    out = {}
    for m in re.finditer(r"^[ \t]*cell \((\w+)\) \{", text, re.M):
        depth, i = 0, m.end() - 1
        while True:
            ch = text[i]
            depth += (ch == "{") - (ch == "}")
            i += 1
            if depth == 0:
                break
        out[m.group(1)] = (m.start(), text.index("\n", i) + 1 if "\n" in text[i:] else len(text))
    return out


def splice_cells(committed, fresh, names):
    """The committed Liberty text with the groups of the named cells taken from
    fresh (a characterisation of those cells at the same corner): a cell the
    committed file has is replaced in place, a new one goes after the last cell."""
    have, new = _cell_groups(committed), _cell_groups(fresh)
    for n in names:
        if n not in new:
            raise InputError(f"the characterisation has no cell {n}")
    for n in sorted((n for n in names if n in have), key=lambda n: -have[n][0]):
        a, b = have[n]
        f0, f1 = new[n]
        committed = committed[:a] + fresh[f0:f1] + committed[b:]
    added = [n for n in names if n not in have]
    if added:
        end = max(e for _, e in _cell_groups(committed).values())
        committed = committed[:end] + "".join(fresh[new[n][0]:new[n][1]] for n in added) + committed[end:]
    return committed


if __name__ == "__main__":
    from pair_audit.cli import main
    sys.exit(main(["liberty", *sys.argv[1:]]))

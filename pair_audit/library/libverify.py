"""An independent check of the Liberty files: their entries against ngspice (issue 27).

The characterisation (pair_audit/library/liberty.py and iface_liberty.py) and its old
check (liberty.check_arc) share their benches and measuring functions, so a fault in
that code is in the table and in its check alike. This module shares none of it: it
reads the Liberty with its own parser, writes its own ngspice decks (its own PWL
sources, loads, initial conditions, .spiceinit) and finds its own threshold crossings.
What it does share is the device under test and the conditions the Liberty states:
the cell's extracted netlist (klayout-pex via pair_audit.library.sim, as the
characterisation), the kit's models at the corner (sim.CORNERS and the cell's spec),
VB from the bias cell (pair_audit.library.bias), the input levels of the cell's spec
(collector level VCC / VCC - swing, a lower input one VBE down, a kit CMOS pin
0 / VDD), and the Liberty's own definitions (header, templates, thresholds).

Nothing in the Liberty is taken on trust: which arcs exist, their sense, which table
belongs to which output edge, which CK edge a sequential cell acts on, and the side of
each constraint all come from the simulation. What is compared, per cell and corner:

- combinational arcs (each _P input, or a kit CMOS input, to each output pin, _P and _N):
  the simulation finds the arcs (an output that moves when the input moves, for some
  setting of the other inputs; clocks held high) and their sense (the output follows
  the input for every sensitising setting: positive_unate, the opposite for every one:
  negative_unate, both: non_unate); the Liberty must have exactly those arcs, timing_type
  combinational, that sense on _P and the opposite on _N. At two table points (the
  middle of both axes, e.g. 20 ps / 5 fF, and the last corner, e.g. 80 ps / 20 fF)
  cell_rise, cell_fall, rise_transition and fall_transition are compared with the
  simulated reference: for each output edge the largest (worst) over the sensitising
  settings and over two histories of the input, HISTORIES: "settled" (the transient
  starts from the DC operating point with the input at its previous value: a long run
  of equal bits) and "after" (the same edge GAP = 150 ps after the end of the opposite
  input ramp; for a cell whose output has not passed 80 % of the opposite edge by then,
  cml2cmos_1, GAP after it has). An output pin's rise is the edge in which its own
  signal (pin minus complement; a CMOS pin minus VDD/2) rises through 0; its transition
  is the 20-80 % time between the settled levels of the two states (their operating
  points).
- sequential cells: a probe copy tells a latch (Q follows D while CK_P is high) from a
  flip-flop; the Liberty's group must say the same (latch enable CK_P, ff clocked_on
  CK_P). CK->Q (rising_edge) with the same four tables and two histories of the CK edge:
  "settled" (DC with CK low, D at the new value and Q holding the old one, then CK
  rises: a clock stopped low, or a slow clock's long low phase) and "after" (a clock of
  GAP-long flat phases: CK rises GAP after the end of its falling ramp, Q made the
  opposite edge one clock period before, D changed in the middle of the low phase).
- setup/hold (a latch: against the closing, falling CK_P edge; a flip-flop: the sampling,
  rising one; timing_type must name it): at two table points (CK slew, D slew), for D
  rising (rise_constraint) and falling (fall_constraint), D is put on either side of the
  table value: CONS_MARGIN on its safe side (setup: earlier, hold: later) it must meet
  the Liberty header's criterion (D->Q, or a flip-flop's CK->Q, at most SETUP_PUSHOUT
  slower than with D long before; Q disturbed by at most HOLD_GLITCH of the differential
  swing beyond what the CK edge alone does) in every history of the D edge (settled; a
  latch's also GAP after the opposite D ramp); CONS_SLACK on its unsafe side it must miss
  it in at least one (the table holds the worst history). The unsafe side is wider:
  the characterisation interpolates between D offsets up to 8.3 ps apart (a latch at
  CK/D 80 ps: 16 offsets over 125 ps), which leaves up to that much pessimism (measured:
  cml_dff_2's hold at CK/D 80 ps typ is -1.79 ps in the table, and D changing 6.8 ps
  before the edge still disturbs Q by only 9.9 %).

- input capacitance of every input wire (X_P, X_N, a CMOS pin) and bias pin: the imaginary
  part of its small-signal current at AC_FREQ (1 GHz), the mean over its input's two
  states with every other input (clocks too) at 1; capacitance, rise_capacitance and
  fall_capacitance within TOL_CAP (3 %) or ABS_CAP (0.02 fF).
- leakage: the operating-point supply current of every static state (each setting of
  the non-clock inputs; a clocked cell with CK low and Q held at 0 and at 1) x its supply
  voltage; each leakage_power group (VCC, VDD) and cell_leakage_power within TOL_LEAK
  (2 %) of the range over the states.

Tolerances: a delay within TOL_DELAY (3 %) or ABS_DELAY (0.15 ps) of the reference,
a transition within TOL_TRAN (4 %) or ABS_TRAN (0.3 ps); and where the reference's
rise and fall differ by more than SWAP_NOISE, the table's (rise, fall) pair must fit
the reference's pair better than the swapped pair does (so a swap is caught even where
the two edges differ by only a few %). Where the two benches' definitions agree (the
settled edges of the library before issue 25: 114 delays and 114 transitions of the
combinational cells and interface cells at typ, slow and fast) they differ by at most
0.75 % on delays and 0.85 % on transitions: the tolerances are about four times that.
"""
import hashlib
import math
import os
import re
import shutil
import subprocess
import time
from itertools import product
from pathlib import Path

from pair_audit import CELLS_DIR
from pair_audit.kit import InputError, pdk_root
from pair_audit.library import sim as S

GAP = 150e-12            # s: "after" history: the edge starts this long after the opposite ramp ends
SETTLE_TAIL = 150e-12    # s: simulated after the last ramp
TOL_DELAY, ABS_DELAY = 0.03, 0.15
TOL_TRAN, ABS_TRAN = 0.04, 0.30
SWAP_NOISE = 0.01        # relative: rise and fall closer than this are not told apart
TOL_LEAK, ABS_LEAK = 0.02, 1e-4     # leakage power: relative, and mW
TOL_CAP, ABS_CAP = 0.03, 0.02       # input capacitance: relative, and fF
AC_FREQ = 1e9                       # Hz: the small-signal capacitance's frequency
STATIC_T = 100e-12                  # s: the static states' transient (currents read at its end)
CONS_MARGIN = 1.5        # ps: a constraint may be optimistic by this much at most (D this far on its safe side)
CONS_SLACK = 8.0         # ps: and pessimistic by this much at most (D this far on its unsafe side)
SETUP_PUSHOUT = 0.10     # the Liberty header's criteria
HOLD_GLITCH = 0.10
MAXSTEP = 0.5e-12         # s: ngspice's largest internal step on the delay benches (0.25 ps: within 0.2 %)
CONS_MAXSTEP = 1e-12      # s: on the setup/hold benches (0.5 ps: the same pushouts within 0.1 %)
HISTORIES = ("settled", "after")
LONG_GAP = 3e-9          # s: edges far apart, to time a slow output


# --------------------------------------------------------------------------- Liberty reader (own)

class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.complex, self.groups = {}, {}, []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]


_TOK = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


def parse_liberty(text):
    """Liberty text -> root Group (kind 'root'), its children the library group(s)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\r\n", " ").replace("\\\n", " ")
    toks = _TOK.findall(text)
    root = Group("root", [])
    stack, i = [root], 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    while i < len(toks):
        t = toks[i]
        if t == "}":
            stack.pop()
            if not stack:
                raise InputError("Liberty: unbalanced '}'")
            i += 1
            continue
        if t == ";":
            i += 1
            continue
        if i + 1 >= len(toks):
            raise InputError(f"Liberty: unexpected end after {t!r}")
        if toks[i + 1] == ":":
            j = i + 2
            val = []
            while j < len(toks) and toks[j] != ";":
                val.append(unq(toks[j]))
                j += 1
            stack[-1].attrs[t] = " ".join(val)
            i = j + 1
        elif toks[i + 1] == "(":
            j, args, cur = i + 2, [], []
            while j < len(toks) and toks[j] != ")":
                if toks[j] == ",":
                    args.append(" ".join(cur))
                    cur = []
                else:
                    cur.append(unq(toks[j]))
                j += 1
            if cur:
                args.append(" ".join(cur))
            j += 1
            if j < len(toks) and toks[j] == "{":
                g = Group(t, args)
                stack[-1].groups.append(g)
                stack.append(g)
                i = j + 1
            else:
                stack[-1].complex.setdefault(t, []).append(args)
                i = j
        else:
            raise InputError(f"Liberty: cannot read near {' '.join(toks[i:i + 6])!r}")
    if len(stack) != 1:
        raise InputError("Liberty: a group is not closed")
    return root


def _floats(s):
    return [float(x) for x in s.replace(",", " ").split()]


class Table:
    def __init__(self, idx1, idx2, rows):
        self.idx1, self.idx2, self.rows = idx1, idx2, rows

    def at(self, x1, x2):
        for i, a in enumerate(self.idx1):
            for j, b in enumerate(self.idx2):
                if math.isclose(a, x1, rel_tol=1e-9) and math.isclose(b, x2, rel_tol=1e-9):
                    return self.rows[i][j]
        raise KeyError((x1, x2))


class Library:
    """The parts of a Liberty file this check reads."""

    def __init__(self, path):
        self.path = Path(path)
        root = parse_liberty(self.path.read_text())
        libs = root.sub("library")
        if len(libs) != 1:
            raise InputError(f"{path}: expected one library group")
        self.lib = lib = libs[0]
        self.templates = {}
        for g in lib.groups:
            if g.kind.endswith("_template"):
                self.templates[g.name] = ({k: v for k, v in g.attrs.items()},
                                          _floats(g.complex["index_1"][0][0]) if "index_1" in g.complex else None,
                                          _floats(g.complex["index_2"][0][0]) if "index_2" in g.complex else None)
        self.cells = {g.name: g for g in lib.sub("cell")}
        self.voltage = {a[0]: float(a[1]) for a in lib.complex.get("voltage_map", [])}
        self.nom_voltage = float(lib.attrs.get("nom_voltage", "nan"))
        self.nom_temperature = float(lib.attrs.get("nom_temperature", "nan"))
        self.time_unit = lib.attrs.get("time_unit")
        self.cap_unit = lib.complex.get("capacitive_load_unit", [[None, None]])[0]

    def table(self, g):
        """A table group -> Table (its own index_1/2 or its template's)."""
        _, i1, i2 = self.templates.get(g.name, ({}, None, None))
        if "index_1" in g.complex:
            i1 = _floats(g.complex["index_1"][0][0])
        if "index_2" in g.complex:
            i2 = _floats(g.complex["index_2"][0][0])
        rows = [_floats(r) for r in g.complex["values"][0]]
        if i1 is None or i2 is None or len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            raise InputError(f"{self.path.name}: table {g.kind} ({g.name}) does not fit its indexes")
        return Table(i1, i2, rows)

    def timings(self, cell, pin):
        """[(attrs, {table kind: Table})] of a pin's timing groups."""
        c = self.cells[cell]
        out = []
        for p in c.sub("pin", pin):
            for tg in p.sub("timing"):
                out.append((dict(tg.attrs), {g.kind: self.table(g) for g in tg.groups}))
        return out

    def pin_names(self, cell):
        return [p.name for p in self.cells[cell].sub("pin")]

    def seq_group(self, cell):
        """('latch'|'ff', attrs) or None."""
        c = self.cells[cell]
        for k in ("latch", "ff"):
            g = c.sub(k)
            if g:
                return k, dict(g[0].attrs)
        return None


# --------------------------------------------------------------------------- the device under test

class Dut:
    """A characterised cell at one corner: ports, pins and their levels from its own files."""

    def __init__(self, name, corner, lib):
        import yaml
        self.name, self.corner_name = name, corner
        d = CELLS_DIR / name
        self.spec = yaml.safe_load((d / "spec.yaml").read_text()) or {}
        self.ports = S.cdl_ports((d / f"{name}.cdl").read_text(), name)
        vdir = {p.upper(): x for p, x in S.verilog_ports((d / f"{name}.v").read_text(), name).items()}
        up = {p.upper() for p in self.ports}
        sim = self.spec.get("sim") or {}
        self.clocks = [str(c) for c in sim.get("clocks") or []]
        self.vbe = S._si(sim.get("vbe", 0.88))
        sw = self.spec.get("swing_single_ended") or {}
        self.swing = S._si(sw.get("nominal", 0.3) if isinstance(sw, dict) else sw)
        self.pins = {}          # base -> {"kind": diff|cmos, "dir": input|output}
        biased = {str(b).upper() for b in (self.spec.get("bias") or {})}
        for p in self.ports:
            u = p.upper()
            if u in ("VCC", "VSS", "VDD") or u in biased:
                continue
            m = re.fullmatch(r"(.+)_([PN])", p)
            if m and f"{m.group(1)}_P".upper() in up and f"{m.group(1)}_N".upper() in up:
                base, kind, vp = m.group(1), "diff", f"{m.group(1)}_P".upper()
            else:
                base, kind, vp = p, "cmos", u
            if vdir.get(vp) not in ("input", "output"):
                continue
            self.pins[base] = {"kind": kind, "dir": vdir[vp]}
        self.bias_ports = [p for p in self.ports if p.upper() not in ("VCC", "VSS", "VDD")
                           and not any(p == b or p in (f"{b}_P", f"{b}_N") for b in self.pins)]
        self.inputs = [b for b, x in self.pins.items() if x["dir"] == "input"]
        self.outputs = [b for b, x in self.pins.items() if x["dir"] == "output"]
        c = dict(S.CORNERS[corner])
        sc = self.spec.get("corners")
        if isinstance(sc, dict) and corner in sc:
            c.update(sc[corner] or {})
        self.c = c
        # the Liberty states its own conditions: they must be the corner's
        self.conditions = []
        if not math.isclose(lib.nom_voltage, float(c["vcc"]), abs_tol=1e-6):
            self.conditions.append(f"nom_voltage {lib.nom_voltage} but the {corner} corner is VCC {c['vcc']} V")
        if not math.isclose(lib.nom_temperature, float(c["temp"]), abs_tol=1e-6):
            self.conditions.append(f"nom_temperature {lib.nom_temperature} but the {corner} corner is {c['temp']} C")
        self.vdd = lib.voltage.get("VDD")
        if any(x["kind"] == "cmos" for x in self.pins.values()) and self.vdd is None:
            self.conditions.append("a kit CMOS pin but no voltage_map (VDD)")
        self.bias = {p: self._bias(p) for p in self.bias_ports}
        self.seq = None         # 'latch' or 'ff' once the simulation has told

    def _bias(self, port):
        v = (self.spec.get("bias") or {}).get(port)
        if v is None:
            raise InputError(f"{self.name}: port {port} has no bias voltage in spec.yaml")
        if isinstance(v, dict) and "source" in v:
            from pair_audit.library import bias
            return bias.vb(self.c, v["source"])
        if isinstance(v, dict):
            v = v.get(self.corner_name, v.get("nominal"))
        return S._si(v)

    def level(self, base):
        pins = (self.spec.get("sim") or {}).get("pins") or {}
        return int((pins.get(base) or {}).get("level", 0))

    def levels(self, base):
        """(V of logic 1, V of logic 0) on the P wire of a diff pin, or the CMOS pin."""
        if self.pins[base]["kind"] == "cmos":
            return self.vdd, 0.0
        hi = float(self.c["vcc"]) - self.level(base) * self.vbe
        return hi, hi - self.swing

    def lib_pin(self, base, pol="P"):
        return base if self.pins[base]["kind"] == "cmos" else f"{base}_{pol}"


def timed_cells():
    """The cells whose Liberty entries are timed: every cell of cells/ whose spec kind is
    logic (the default) or interface (fill and bias cells have no arcs)."""
    from pair_audit.library.cells import cell_kind
    return sorted(d.name for d in CELLS_DIR.iterdir() if (d / "spec.yaml").is_file()
                  and cell_kind(d.name) in ("logic", "interface"))


def extracted_netlist(name, work, gds=None):
    """ngspice subcircuit of the cell's klayout-pex extraction (pair_audit.library.sim's
    extraction and conversion: the device under test, as the characterisation has it)."""
    from types import SimpleNamespace
    from pair_audit.library.cells import build_cell
    work = Path(work)
    if gds is None:
        gds = build_cell(name, work / "gds")
    cdl = CELLS_DIR / name / f"{name}.cdl"
    path, _ = S.extract(SimpleNamespace(name=name, cdl=cdl), gds, work / f"pex_{name}")
    return S.to_ngspice(path.read_text(), name, S.cdl_ports(cdl.read_text(), name), path.name)[0]


# --------------------------------------------------------------------------- deck

class Deck:
    """Copies of the DUT with their own sources and loads, one ngspice transient."""

    def __init__(self, dut, text, title):
        self.dut, self.text, self.title = dut, text, title
        self.lines, self.ic, self.save = [], [], []
        self.currents = []      # sources whose operating-point current an 'op' run prints
        self.ac = []            # sources whose AC current (imaginary part) it prints
        self.n = 0

    def pwl(self, node, pts):
        self.n += 1
        body = " ".join(f"{t:.9g} {v:.7g}" for t, v in pts)
        self.lines.append(f"Vs{self.n} {node} 0 PWL({body})")

    def drive(self, k, base, states, edges):
        """Input `base` of copy k: logic states[0] at DC, states[i+1] after edges[i] =
        (ramp start s, full ramp s). Returns the copy's node name(s) for the pin."""
        hi, lo = self.dut.levels(base)
        v = lambda b: hi if b else lo            # noqa: E731
        kind = self.dut.pins[base]["kind"]
        pts_p = [(0.0, v(states[0]))]
        for (t0, tf), a, b in zip(edges, states, states[1:]):
            pts_p += [(t0, v(a)), (t0 + tf, v(b))]
        node = f"k{k}_{base.lower()}"
        if kind == "cmos":
            self.pwl(node, pts_p)
            return {base: node}
        self.pwl(f"{node}_p", pts_p)
        self.pwl(f"{node}_n", [(t, hi + lo - x) for t, x in pts_p])
        return {f"{base}_P": f"{node}_p", f"{base}_N": f"{node}_n"}

    def static(self, base, bit):
        """Input `base` held at `bit`: the deck's shared level nodes."""
        if self.dut.pins[base]["kind"] == "cmos":
            return {base: "s_vdd" if bit else "0"}
        tag = f"s{self.dut.level(base)}"
        return {f"{base}_P": f"{tag}_{'h' if bit else 'l'}", f"{base}_N": f"{tag}_{'l' if bit else 'h'}"}

    def outputs(self, k, load_f):
        """Output nodes of copy k, each with load_f on every wire."""
        conn, nodes = {}, {}
        for o in self.dut.outputs:
            node = f"k{k}_{o.lower()}"
            if self.dut.pins[o]["kind"] == "cmos":
                conn[o] = node
                self.lines.append(f"Cl{k}{o} {node} 0 {load_f:.6g}")
                nodes[o] = (node, None)
                self.save.append(node)
            else:
                conn[f"{o}_P"], conn[f"{o}_N"] = f"{node}_p", f"{node}_n"
                self.lines.append(f"Cl{k}{o}p {node}_p 0 {load_f:.6g}")
                self.lines.append(f"Cl{k}{o}n {node}_n 0 {load_f:.6g}")
                nodes[o] = (f"{node}_p", f"{node}_n")
                self.save += [f"{node}_p", f"{node}_n"]
        return conn, nodes

    def hold_ic(self, nodes, base, bit):
        """.ic on an output pair: logic `bit` held while ngspice finds the operating point."""
        hi, lo = self.dut.levels(base)
        p, n = nodes[base]
        self.ic += [f"v({p})={hi if bit else lo:.5g}"] + ([f"v({n})={lo if bit else hi:.5g}"] if n else [])

    def instance(self, k, conn, vcc="s_vcc", vdd="s_vdd"):
        nets = []
        for p in self.dut.ports:
            u = p.upper()
            if p in conn:
                nets.append(conn[p])
            elif u == "VCC":
                nets.append(vcc)
            elif u == "VSS":
                nets.append("0")
            elif u == "VDD":
                nets.append(vdd)
            elif p in self.dut.bias:
                nets.append(f"s_bias_{p.lower()}")
            else:
                raise InputError(f"{self.dut.name}: port {p} left open in the check's bench")
        self.lines.append(f"Xk{k} {' '.join(nets)} {self.dut.name}")

    def run(self, d, tstop=None, maxstep=None):
        """The transient up to tstop, or (tstop None) the operating point: {vector: values}
        (an 'op' run: {source: current A} of self.currents)."""
        d = Path(d)
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        dut, c = self.dut, self.dut.c
        # a long transient (a slow interface cell's) takes proportionally longer steps
        maxstep = maxstep or max(MAXSTEP, (tstop or 0) / 2000)
        init = (pdk_root() / "libs.tech/ngspice/.spiceinit").read_text()
        (d / ".spiceinit").write_text(init + "\n* libverify: one thread, KLU\nset num_threads=1\noption klu\n")
        (d / "dut.sp").write_text(self.text)
        lv = sorted({dut.level(b) for b, x in dut.pins.items() if x["kind"] == "diff"} | {0})
        sup = []
        for L in lv:
            hi = float(c["vcc"]) - L * dut.vbe
            sup += [f"Vl{L}h s{L}_h 0 DC {hi:.7g}", f"Vl{L}l s{L}_l 0 DC {hi - dut.swing:.7g}"]
        mos = [f".lib cornerMOS{k}.lib {c['mos']}" for k in ("hv", "lv") if f"sg13_{k}_" in self.text.lower()]
        deck = [f"* libverify (independent Liberty check): {self.title}, corner {dut.corner_name}",
                f".lib cornerHBT.lib {c['hbt']}", f".lib cornerRES.lib {c['res']}", *mos,
                ".include dut.sp", f".temp {c['temp']}", ".options reltol=1e-4 method=gear",
                # an operating point of a latch holding its state: 1 Tohm from every node to
                # ground lets it converge (cml_dlatch_1 at slow; 3 pA, against 30 uS at 1 GHz)
                *([] if tstop else [".options rshunt=1e12"]),
                f"Vvcc s_vcc 0 DC {c['vcc']}",
                *([f"Vvdd s_vdd 0 DC {dut.vdd}"] if dut.vdd is not None else []),
                *[f"Vb_{p.lower()} s_bias_{p.lower()} 0 DC {v:.7g}" for p, v in dut.bias.items()],
                *sup, *self.lines,
                # an 'op' run reads no .ic: the held states become its initial guesses
                *([(".ic " if tstop else ".nodeset ") + " ".join(self.ic)] if self.ic else []),
                ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
                *([f"tran {maxstep:.4g} {tstop:.6g} 0 {maxstep:.4g}",
                   "wrdata out.txt " + " ".join([f"v({n})" for n in self.save] + [f"i({x})" for x in self.currents])]
                  if tstop else
                  ["op", *[f"print i({x})" for x in self.currents],
                   *([f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}", *[f"print imag(i({x}))" for x in self.ac]]
                     if self.ac else [])]),
                "quit", ".endc", ".end", ""]
        (d / "deck.cir").write_text("\n".join(deck))
        env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        t0 = time.time()
        p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, capture_output=True, text=True, env=env,
                           timeout=3600)
        log = "\n".join(x for x in (p.stdout + p.stderr).splitlines() if "vmax" not in x.lower())
        (d / "ngspice.log").write_text(log)
        out = d / "out.txt"
        if not tstop:
            got = {m.group(1).lower(): float(m.group(2))
                   for m in re.finditer(r"^\s*i\(([\w.]+)\)\s*=\s*([-+\d.eE]+)", log, re.M)}
            got.update({"ac:" + m.group(1).lower(): float(m.group(2))
                        for m in re.finditer(r"^\s*imag\(i\(([\w.]+)\)\)\s*=\s*([-+\d.eE]+)", log, re.M)})
            if p.returncode != 0 or any(x.lower() not in got for x in self.currents) or \
                    any("ac:" + x.lower() not in got for x in self.ac):
                raise S.SimError(f"libverify: ngspice operating point failed in {d}")
            got["_seconds"] = time.time() - t0
            return got
        if p.returncode != 0 or not out.is_file() or "aborted" in log:
            bad = [x for x in log.splitlines() if re.search(r"error|too small|abort", x, re.I)]
            raise S.SimError(f"libverify: ngspice failed in {d}: {bad[0] if bad else log.splitlines()[-1:]}")
        with open(out) as f:
            head = f.readline().split()
            cols = [[] for _ in head]
            for line in f:
                v = line.split()
                if len(v) == len(head):
                    for col, x in zip(cols, v):
                        col.append(float(x))
        w = {h.lower(): col for h, col in zip(head, cols)}
        w["_seconds"] = time.time() - t0
        return w


# --------------------------------------------------------------------------- waveforms

def _value(t, y, x):
    lo, hi = 0, len(t) - 1
    if x <= t[0]:
        return y[0]
    if x >= t[-1]:
        return y[-1]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo]) if t[hi] > t[lo] else y[lo]


def crossings(t, y, level, a, b):
    """[(time, +1|-1)] where y passes level inside [a, b] (linear between points)."""
    out = []
    for k in range(1, len(t)):
        if t[k] < a:
            continue
        if t[k - 1] > b:
            break
        u, v = y[k - 1] - level, y[k] - level
        if (u < 0 <= v) or (u > 0 >= v):
            if u == v:
                continue
            x = t[k - 1] + (t[k] - t[k - 1]) * (-u) / (v - u)
            if a <= x <= b:
                out.append((x, 1 if v > u else -1))
    return out


def signal(w, dut, base, nodes, pol="P"):
    """The output pin's own signal: P - N for a diff pin (N - P for its complement), a
    CMOS pin minus VDD/2; the threshold is 0."""
    p, n = nodes[base]
    if n is None:
        return [x - dut.vdd / 2 for x in w[f"v({p})"]]
    a, b = w[f"v({p})"], w[f"v({n})"]
    return [x - y for x, y in zip(a, b)] if pol == "P" else [y - x for x, y in zip(a, b)]


def edge(t, y, t_start, t_in, t_end, full, levels):
    """The output's edge in [t_start, t_end] (input ramp start, window end), its input
    crossing at t_in; levels = (settled level before, settled level after) from the DC
    operating points of the two states. None if it does not switch (|change| < half of
    `full`), else (direction, delay s, 20-80 % transition s, zero crossings in the window,
    time of the 80 % passage)."""
    y0, y1 = _value(t, y, t_start), _value(t, y, t_end)
    if abs(y1 - y0) < 0.5 * full:
        return None
    dr = 1 if y1 > y0 else -1
    a, b = levels
    if (b - a) * dr <= 0:
        return None
    xs = [x for x, s in crossings(t, y, 0.0, t_start, t_end) if s == dr]
    x20 = [x for x, s in crossings(t, y, a + 0.2 * (b - a), t_start, t_end) if s == dr]
    x80 = [x for x, s in crossings(t, y, a + 0.8 * (b - a), t_start, t_end) if s == dr]
    if not xs or not x20 or not x80:
        return None
    # the last passage of each level: a glitch before the edge does not count
    return dr, xs[-1] - t_in, x80[-1] - x20[-1], len(xs), x80[-1]


def _tf(slew_ps):
    """Full linear ramp (s) of an input whose 20-80 % time is slew_ps."""
    return slew_ps * 1e-12 / 0.6


def _full(dut, base):
    """Smallest change of an output's signal that counts as switching."""
    if dut.pins[base]["kind"] == "cmos":
        return dut.vdd
    return 2 * dut.swing


# --------------------------------------------------------------------------- combinational arcs

def points_of(lib, cell, kinds=("cell_rise",)):
    """Two points of the cell's tables of these kinds: the middle of both axes and the
    last corner (e.g. 20 ps / 5 fF and 80 ps / 20 fF); without such a table, of the
    library's first template on the same variable."""
    def two(i1, i2):
        return [(i1[len(i1) // 2], i2[len(i2) // 2]), (i1[-1], i2[-1])]
    for pin in lib.pin_names(cell):
        for attrs, tabs in lib.timings(cell, pin):
            for k in kinds:
                if k in tabs:
                    return two(tabs[k].idx1, tabs[k].idx2)
    var = "related_pin_transition" if "constraint" in kinds[0] else "input_net_transition"
    for attrs, i1, i2 in lib.templates.values():
        if attrs.get("variable_1") == var and i1 and i2:
            return two(i1, i2)
    return None


def comb_plan(dut, text, pts, gaps=None, first_only=False):
    """Deck and copies: every non-clock input x every setting of the other non-clock
    inputs x point x first edge (rise first: settled rise, then fall GAP after the rising
    ramp ends; fall first: the other way round). gaps {point: s} replaces GAP where the
    output needs longer (see simulate); first_only: the transient ends before the second edge."""
    dk = Deck(dut, text, "combinational arcs")
    ins = [i for i in dut.inputs if i not in dut.clocks]
    copies, k, tstop = [], 0, 0.0
    t_a = 20e-12
    for i in ins:
        others = [x for x in ins if x != i]
        for combo in product((0, 1), repeat=len(others)):
            for slew, load in pts:
                tf = _tf(slew)
                gap = (gaps or {}).get((slew, load), GAP)
                for first in (1, 0):
                    t_b = t_a + tf + gap
                    conn = dk.drive(k, i, [1 - first, first, 1 - first], [(t_a, tf), (t_b, tf)])
                    for x, b in zip(others, combo):
                        conn.update(dk.static(x, b))
                    for ck in dut.clocks:
                        conn.update(dk.static(ck, 1))
                    oc, nodes = dk.outputs(k, load * 1e-15)
                    conn.update(oc)
                    dk.instance(k, conn)
                    end = t_b if first_only else t_b + tf + max(SETTLE_TAIL, gap)
                    tstop = max(tstop, end)
                    copies.append({"k": k, "inp": i, "cond": dict(zip(others, combo)), "pt": (slew, load),
                                   "nodes": nodes, "ramp_end": t_a + tf,
                                   "edges": [(first, "settled", t_a, t_a + tf / 2, t_b),
                                             (1 - first, "after", t_b, t_b + tf / 2, None)]})
                    k += 1
    return dk, copies, tstop


def comb_measure(dut, w, copies, tstop):
    """(arcs, notes, incomplete, late): arcs {(inp, out): {"sense": ..., "edges": {(pt, pol,
    edge): {"delay": [(value, history, cond)], "tran": [...]}}}} with pol 'P'/'N' and edge
    'rise'/'fall' of that output pin; notes; the points where an output had not passed 80 %
    of its first edge when the second input edge began; per point, the latest 80 % passage
    of a first edge after its input ramp ended (s)."""
    t = w["time"]
    arcs, notes, incomplete, late = {}, [], set(), {}
    # the settled output level of each input state: the operating point of the copy that
    # starts there (rise first: input 0; fall first: input 1)
    level = {}
    for cp in copies:
        for o in dut.outputs:
            for pol in ("P", "N"):
                if pol == "N" and dut.pins[o]["kind"] != "diff":
                    continue
                key = (cp["inp"], tuple(sorted(cp["cond"].items())), cp["pt"], o, pol, 1 - cp["edges"][0][0])
                level[key] = signal(w, dut, o, cp["nodes"], pol)[0]
    for cp in copies:
        for o in dut.outputs:
            for pol in (("P", "N") if dut.pins[o]["kind"] == "diff" else ("P",)):
                y = signal(w, dut, o, cp["nodes"], pol)
                if abs(_value(t, y, cp["edges"][0][2])) < 0.25 * _full(dut, o):
                    # no defined state before the first edge (a flip-flop's master with CK held
                    # high sits at its balanced point): nothing to measure in this copy
                    notes.append(f"{cp['inp']}->{o}_{pol} {cp['cond']}: no defined output state at the start")
                    continue
                base = (cp["inp"], tuple(sorted(cp["cond"].items())), cp["pt"], o, pol)
                for in_dir, hist, a, t_in, b in cp["edges"]:
                    lv = (level[base + (1 - in_dir,)], level[base + (in_dir,)])
                    if hist == "settled" and abs(lv[1] - lv[0]) >= 0.5 * _full(dut, o) and \
                            abs(_value(t, y, b) - lv[1]) > 0.2 * abs(lv[1] - lv[0]):
                        incomplete.add(cp["pt"])
                    e = edge(t, y, a, t_in, b if b is not None else tstop, _full(dut, o), lv)
                    if e is None:
                        continue
                    dr, dl, tr, nx, x80 = e
                    if hist == "settled":
                        late[cp["pt"]] = max(late.get(cp["pt"], 0.0), x80 - cp["ramp_end"])
                    if nx > 1:
                        notes.append(f"{cp['inp']}->{o}_{pol} {cp['cond']}: {nx} crossings in one edge")
                    a_ = arcs.setdefault((cp["inp"], o), {"follow": set(), "edges": {}})
                    if pol == "P":
                        a_["follow"].add((dr > 0) == (in_dir == 1))
                    key = (cp["pt"], pol, "rise" if dr > 0 else "fall")
                    ent = a_["edges"].setdefault(key, {"delay": [], "tran": []})
                    ent["delay"].append((dl * 1e12, hist, cp["cond"]))
                    ent["tran"].append((tr * 1e12, hist, cp["cond"]))
    for a_ in arcs.values():
        f = a_["follow"]
        a_["sense"] = "non_unate" if len(f) == 2 else ("positive_unate" if True in f else "negative_unate")
    return arcs, notes, incomplete, late


_FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}


# --------------------------------------------------------------------------- CK -> Q

def _clock(dut, k, dk, ck, tf, start, n_edges, t_a):
    """CK of copy k: `start` at the operating point, then n_edges ramps (tf each), each GAP
    after the previous one ended (a clock with GAP-long flat phases). Returns (conn, ramp
    starts)."""
    starts = [t_a + j * (tf + GAP) for j in range(n_edges)]
    states = [start if j % 2 == 0 else 1 - start for j in range(n_edges + 1)]
    return dk.drive(k, ck, states, [(t0, tf) for t0 in starts]), starts


def clock_plan(dut, text, pts):
    """CK->Q copies per point and new Q value, Q's measured edge at a rising CK edge.
    'settled': CK low since the operating point, D at the new value, Q held at the old one
    by .ic, then CK rises (a clock stopped low: a latch closed, or a slow clock's long low
    phase); 'after': CK a clock of GAP-long flat phases from its operating-point level (a
    latch: high, transparent; a flip-flop or divider: low, Q held by .ic), Q made the
    opposite edge at the rising CK edge one clock period before, and the measured rise
    comes GAP after the falling ramp; D takes each new value in the middle of the low
    phase before the rising edge that loads it."""
    dk = Deck(dut, text, "CK->Q")
    ck = dut.clocks[0]
    data = [x for x in dut.inputs if x not in dut.clocks]
    copies, k, tstop = [], 0, 0.0
    t_a = 50e-12           # a held (.ic) output settles to its own level before the first CK ramp
    tfd = _tf(20.0) if data else 0.0
    latch = dut.seq == "latch"
    for slew, load in pts:
        tf = _tf(slew)
        for new in (1, 0):
            for hist in HISTORIES:
                # the rising CK edges that load Q: its values before and at each of them
                q_seq = [1 - new, new] if hist == "settled" else [new, 1 - new, new]
                if hist == "settled":  # CK low since the operating point, Q held, D at the new value
                    start, n = 0, 1
                elif latch:       # CK: 1, falls, rises (loads), falls, rises (loads)
                    start, n = 1, 4
                elif data:        # CK: 0, rises (Q keeps its start), falls, rises (loads), ...
                    start, n = 0, 5
                else:             # a divider toggles at every rising edge
                    start, n = 0, 3
                conn, starts = _clock(dut, k, dk, ck, tf, start, n, t_a)
                rises = [t0 for j, t0 in enumerate(starts) if (start == 0) == (j % 2 == 0)]
                loads = rises[-(len(q_seq) - 1):]
                if data and hist == "settled":
                    conn.update(dk.static(data[0], new))
                elif data:
                    # D at each new value in the middle of the low phase before its loading edge
                    edges = [(t0 - GAP / 2 - tfd / 2, tfd) for t0 in loads]
                    conn.update(dk.drive(f"{k}d", data[0], q_seq, edges))
                for x in data[1:]:
                    conn.update(dk.static(x, 1))
                oc, nodes = dk.outputs(k, load * 1e-15)
                conn.update(oc)
                dk.instance(k, conn)
                if start == 0:
                    dk.hold_ic(nodes, dut.outputs[0], q_seq[0])
                t_meas = loads[-1]
                tstop = max(tstop, t_meas + tf + SETTLE_TAIL)
                copies.append({"k": k, "pt": (slew, load), "new": new, "hist": hist, "nodes": nodes,
                               "t_meas": t_meas, "tf": tf, "q0": q_seq[0], "t_a": t_a})
                k += 1
    return dk, copies, tstop


def probe_kind(dut, text, pts, work):
    """'latch' or 'ff' (a divider, without data, is an 'ff'): one copy, DC with CK low, D
    and Q 0; CK rises, and D rises GAP / 2 after the CK ramp: a latch (transparent while
    CK_P is high) passes it to Q, a flip-flop does not. Returns (kind, seconds)."""
    data = [x for x in dut.inputs if x not in dut.clocks]
    if not data:
        return "ff", 0.0
    dk = Deck(dut, text, "latch or flip-flop")
    ck = dut.clocks[0]
    slew, load = pts[0]
    tf, tfd = _tf(slew), _tf(20.0)
    t_a = 50e-12
    conn = dk.drive(0, ck, [0, 1], [(t_a, tf)])
    t_d = t_a + tf + GAP / 2
    conn.update(dk.drive("0d", data[0], [0, 1], [(t_d, tfd)]))
    for x in data[1:]:
        conn.update(dk.static(x, 1))
    oc, nodes = dk.outputs(0, load * 1e-15)
    conn.update(oc)
    dk.instance(0, conn)
    dk.hold_ic(nodes, dut.outputs[0], 0)
    tstop = t_d + tfd + GAP
    w = dk.run(Path(work) / "probe", tstop)
    y = signal(w, dut, dut.outputs[0], nodes, "P")
    t = w["time"]
    return ("latch" if _value(t, y, t_d) < 0 < _value(t, y, tstop) else "ff"), w["_seconds"]


def clock_measure(dut, w, copies, tstop):
    """({(pt, pol, edge): {"delay": [(v, hist, {})], "tran": [...]}}, problems (Q not moving
    at the rising CK edge, or before it))."""
    t = w["time"]
    o = dut.outputs[0]
    res, problems = {}, []
    # Q's settled levels: each copy's Q before its first CK ramp (its start value)
    level = {}
    for cp in copies:
        for pol in ("P", "N"):
            level[(cp["pt"], pol, cp["q0"])] = _value(t, signal(w, dut, o, cp["nodes"], pol), cp["t_a"])
    for cp in copies:
        tm, tf = cp["t_meas"], cp["tf"]
        for pol in ("P", "N"):
            y = signal(w, dut, o, cp["nodes"], pol)
            lv = level[(cp["pt"], pol, 1 - cp["new"])], level[(cp["pt"], pol, cp["new"])]
            e = edge(t, y, tm, tm + tf / 2, tstop, _full(dut, o), lv)
            want = 1 if (cp["new"] == 1) == (pol == "P") else -1
            if e is None or e[0] != want:
                problems.append(f"CK->{o}_{pol} at {cp['pt']} ({cp['hist']}, Q new {cp['new']}): "
                                f"{'no' if e is None else 'the wrong'} edge at the rising CK_P edge")
                continue
            dr, dl, tr, nx, _ = e
            key = (cp["pt"], pol, "rise" if dr > 0 else "fall")
            ent = res.setdefault(key, {"delay": [], "tran": []})
            ent["delay"].append((dl * 1e12, cp["hist"], {}))
            ent["tran"].append((tr * 1e12, cp["hist"], {}))
            # before the measured rise Q must not have taken the new value (a latch's opening,
            # a flip-flop's sampling edge is the rise: nothing moves Q earlier)
            y_before = _value(t, y, tm)
            if y_before * want > 0:
                problems.append(f"CK->{o}_{pol} at {cp['pt']} ({cp['hist']}): Q already new before the rising CK edge")
    return res, problems


# --------------------------------------------------------------------------- setup / hold

def cons_plan(dut, text, lib, kind, pts):
    """Copies per constraint point, D direction and D history: ref (D long before: the
    transparent D->Q delay of a latch, the CK->Q delay of a flip-flop), base (D never
    changes: the CK edge's own disturbance of Q), and D at the Liberty's setup before /
    hold after the checking CK edge, CONS_MARGIN to its safe side and CONS_SLACK to its
    unsafe side. The checking edge: a latch's CK falls from high (transparent) since the
    operating point; a flip-flop's CK rises, falls and rises (the checking edge) with
    GAP-long flat phases, Q held by .ic until the first rise loads the old D. Histories of
    the swept D edge: 'settled' (D at its old value since the operating point) and, for a
    latch, 'after' (D made the opposite edge, its ramp ending GAP before this one starts);
    a flip-flop's D is taken settled only (as pair_audit/library/liberty.py does: the
    larger setup and hold in every case it measured)."""
    ck = dut.clocks[0]
    din = [x for x in dut.inputs if x not in dut.clocks][0]
    dk = Deck(dut, text, "setup/hold")
    copies, k = [], 0
    o = dut.outputs[0]
    tables = {}
    for attrs, tabs in lib.timings(dut.name, dut.lib_pin(din)):
        tt = attrs.get("timing_type", "")
        if tt.startswith(("setup_", "hold_")):
            tables[tt.split("_")[0]] = (tt, tabs)
    tstop = 0.0
    hists = HISTORIES if kind == "latch" else ("settled",)
    for cslew, dslew in pts:
        tfc, tfd = _tf(cslew), _tf(dslew)
        if kind == "latch":
            tck = 60e-12 + 2 * (tfd + GAP) + tfc / 2       # 50 % of the closing CK edge
            ck_states, ck_edges = [1, 0], [(tck - tfc / 2, tfc)]
            t_ref = 20e-12                                  # the reference D: CK high since the start
        else:
            t1 = 50e-12                                     # the first rise's ramp (loads the old D)
            t2 = t1 + tfc + GAP                             # the fall (the master opens)
            tck = t2 + tfc + GAP + tfc / 2                  # 50 % of the checking rise
            ck_states, ck_edges = [0, 1, 0, 1], [(t1, tfc), (t2, tfc), (tck - tfc / 2, tfc)]
            t_ref = t2 + tfc                                # the reference D: as the master opens
        for new in (1, 0):
            side = "rise_constraint" if new else "fall_constraint"
            vals = {}
            for typ in ("setup", "hold"):
                if typ in tables and side in tables[typ][1]:
                    vals[typ] = tables[typ][1][side].at(cslew, dslew)
            trials = [("ref", None, "settled"), ("base", None, "settled")]
            for hist in hists:
                if "setup" in vals:
                    trials += [("setup_ok", -(vals["setup"] + CONS_MARGIN), hist),
                               ("setup_bad", -(vals["setup"] - CONS_SLACK), hist)]
                if "hold" in vals:
                    trials += [("hold_ok", vals["hold"] + CONS_MARGIN, hist),
                               ("hold_bad", vals["hold"] - CONS_SLACK, hist)]
            for role, off, hist in trials:
                conn = dk.drive(k, ck, ck_states, ck_edges)
                if role == "base":
                    conn.update(dk.static(din, 1 - new))
                    td = None
                else:
                    td = t_ref + tfd / 2 if role == "ref" else tck + off * 1e-12     # D's 50 % point
                    if hist == "settled":
                        conn.update(dk.drive(k, din, [1 - new, new], [(td - tfd / 2, tfd)]))
                    else:
                        conn.update(dk.drive(k, din, [new, 1 - new, new],
                                             [(td - tfd / 2 - GAP - tfd, tfd), (td - tfd / 2, tfd)]))
                for x in [y for y in dut.inputs if y not in dut.clocks and y != din]:
                    conn.update(dk.static(x, 1))
                oc, nodes = dk.outputs(k, 5e-15)
                conn.update(oc)
                dk.instance(k, conn)
                if kind != "latch":
                    dk.hold_ic(nodes, o, 1 - new)
                copies.append({"k": k, "pt": (cslew, dslew), "new": new, "hist": hist, "role": role, "td": td,
                               "tck": tck, "nodes": nodes,
                               "value": vals.get(role.split("_")[0]) if "_" in role else None})
                k += 1
        tstop = max(tstop, tck + 300e-12)
    return dk, copies, tstop, tables


def cons_measure(dut, kind, w, copies, tstop):
    """The trials' verdicts: an _ok trial must meet the criterion in every history, a _bad
    one miss it in at least one (the table holds the worst history). Returns
    ([(pt, side, role, value, {history: measure}, ok, text)], problems)."""
    t = w["time"]
    o = dut.outputs[0]
    res, problems = {}, []
    groups = {}
    for cp in copies:
        groups.setdefault((cp["pt"], cp["new"]), {})[(cp["role"], cp["hist"])] = cp
    for (pt, new), g0_ in sorted(groups.items()):
        g = {r: cp for (r, h), cp in g0_.items() if r in ("ref", "base")}
        want = 1 if new else -1
        ys = {r: signal(w, dut, o, cp["nodes"], "P") for r, cp in g.items()}
        amp = abs(_value(t, ys["base"], tstop))        # settled |P - N|
        tck = g["ref"]["tck"]
        xr = [x for x, s in crossings(t, ys["ref"], 0.0, g["ref"]["td"], tstop) if s == want]
        if not xr or _value(t, ys["ref"], tstop) * want <= 0 or amp < 0.5 * dut.swing:
            problems.append(f"setup/hold bench at {pt}, D {'rising' if new else 'falling'}: the reference "
                            "copy (D long before) did not take D, or Q has no defined level")
            continue
        dq0 = xr[-1] - (g["ref"]["td"] if kind == "latch" else tck)

        def disturbance(y, t_from):
            """Largest excursion of Q toward the new value after t_from, as a fraction of the
            differential swing (0: at the old level, 1: at the new one)."""
            return max((y[j] * want + amp) / (2 * amp) for j in range(len(t)) if t[j] >= t_from)

        g0 = disturbance(ys["base"], tck - 100e-12)
        for (role, hist), cp in sorted(g0_.items()):
            if role in ("ref", "base"):
                continue
            y = signal(w, dut, o, cp["nodes"], "P")
            captured = _value(t, y, tstop) * want > 0.5 * amp
            if role.startswith("setup"):
                xq = [x for x, s in crossings(t, y, 0.0, cp["td"] - 50e-12, tstop) if s == want]
                if captured and xq:
                    push = (xq[-1] - (cp["td"] if kind == "latch" else tck)) / dq0 - 1.0
                else:
                    push = math.inf
                meets = push <= SETUP_PUSHOUT
                txt = "not captured" if push == math.inf else f"pushout {push:+.1%}"
            else:
                dev = 1.0 if captured else disturbance(y, min(cp["td"], tck) - 100e-12) - g0
                meets = dev <= HOLD_GLITCH
                txt = "captured" if captured else f"glitch {dev:.1%}"
            r = res.setdefault((pt, "rise_constraint" if new else "fall_constraint", role),
                               {"value": cp["value"], "by": {}})
            r["by"][hist] = (meets, txt)
    rows = []
    for (pt, side, role), r in sorted(res.items()):
        meets = [m for m, _ in r["by"].values()]
        ok = all(meets) if role.endswith("_ok") else not all(meets)
        txt = ", ".join(f"{h} {x}" for h, (_, x) in r["by"].items())
        rows.append((pt, side, role, r["value"], r["by"], ok, txt))
    return rows, problems


# --------------------------------------------------------------------------- static supply current

def static_currents(dut, text, work):
    """Supply current (mA) of each static state: every setting of the non-clock inputs;
    a clocked cell with CK low and Q held at 0 and at 1 (.ic). {'VCC': [...], 'VDD': [...]}."""
    dk = Deck(dut, text, "static supply current")
    ins = [i for i in dut.inputs if i not in dut.clocks]
    states = [(combo, q) for combo in product((0, 1), repeat=len(ins)) for q in ((0, 1) if dut.clocks else (None,))]
    for k, (combo, q) in enumerate(states):
        conn = {}
        for i, b in zip(ins, combo):
            conn.update(dk.static(i, b))
        for ck in dut.clocks:
            conn.update(dk.static(ck, 0))
        oc, nodes = dk.outputs(k, 5e-15)
        conn.update(oc)
        dk.lines.append(f"Vcc{k} s_vcc{k} 0 DC {dut.c['vcc']}")
        dk.currents.append(f"vcc{k}")
        if dut.vdd is not None:
            dk.lines.append(f"Vdd{k} s_vdd{k} 0 DC {dut.vdd}")
            dk.currents.append(f"vdd{k}")
        dk.instance(k, conn, vcc=f"s_vcc{k}", vdd=f"s_vdd{k}")
        if q is not None:
            dk.hold_ic(nodes, dut.outputs[0], q)
    # a short transient, not an operating point: .ic holds a latch's state while ngspice
    # finds the start (an 'op' with the same guesses does not converge on cml_dlatch_1 at slow)
    w = dk.run(Path(work) / "static", STATIC_T)
    out = {"VCC": [-w[f"i(vcc{k})"][-1] * 1e3 for k in range(len(states))], "_seconds": w["_seconds"]}
    if dut.vdd is not None and "VDD" in [p.upper() for p in dut.ports]:
        out["VDD"] = [-w[f"i(vdd{k})"][-1] * 1e3 for k in range(len(states))]
    return out


def _check_leakage(lib, dut, cur, rows):
    """cell_leakage_power and each leakage_power group against the static supply current x
    supply voltage over the states (within TOL_LEAK of their range)."""
    f = []
    cell = lib.cells[dut.name]
    groups = {g.attrs.get("related_pg_pin"): float(g.attrs.get("value", "nan")) for g in cell.sub("leakage_power")}
    volts = {"VCC": float(dut.c["vcc"]), "VDD": dut.vdd}
    total_lo = total_hi = 0.0
    for pg in ("VCC", "VDD"):
        if pg not in cur:
            continue
        lo, hi = min(cur[pg]) * volts[pg], max(cur[pg]) * volts[pg]
        total_lo, total_hi = total_lo + lo, total_hi + hi
        v = groups.get(pg)
        ok = v is not None and lo * (1 - TOL_LEAK) - ABS_LEAK <= v <= hi * (1 + TOL_LEAK) + ABS_LEAK
        rows.append({"pin": pg, "related": "", "point": None, "entry": "leakage_power", "lib": v,
                     "ref": f"{lo:.4f}..{hi:.4f} mW", "ok": ok, "err": None})
        if not ok:
            f.append(f"leakage_power ({pg}) {v} mW, simulated static {pg} current x {volts[pg]:g} V: "
                     f"{lo:.4f}..{hi:.4f} mW over the states")
    v = float(cell.attrs.get("cell_leakage_power", "nan"))
    ok = total_lo * (1 - TOL_LEAK) - ABS_LEAK <= v <= total_hi * (1 + TOL_LEAK) + ABS_LEAK
    rows.append({"pin": "", "related": "", "point": None, "entry": "cell_leakage_power", "lib": v,
                 "ref": f"{total_lo:.4f}..{total_hi:.4f} mW", "ok": ok, "err": None})
    if not ok:
        f.append(f"cell_leakage_power {v} mW, simulated {total_lo:.4f}..{total_hi:.4f} mW over the states")
    return f


def input_caps(dut, text, work):
    """Input capacitance (fF) of every input pin wire (X_P, X_N, a CMOS pin) and of each bias
    pin: the imaginary part of its small-signal current at AC_FREQ, the pin's input in each
    of its two states, every other input (clocks too) at 1. {pin: [C per state]}."""
    dk = Deck(dut, text, "input capacitance")
    jobs = []
    for i in dut.inputs:
        wires = [i] if dut.pins[i]["kind"] == "cmos" else [f"{i}_P", f"{i}_N"]
        jobs += [(i, w, st) for w in wires for st in (0, 1)]
    jobs += [(None, b, None) for b in dut.bias]
    for k, (i, wire, st) in enumerate(jobs):
        conn = {}
        for x in dut.inputs:
            conn.update(dk.static(x, st if x == i else 1))
        src = f"vac{k}"
        if i is None:
            conn[wire] = f"k{k}_ac"
            dk.lines.append(f"{src} k{k}_ac 0 DC {dut.bias[wire]:.7g} AC 1")
        else:
            dc = conn[wire]
            level = {"s_vdd": dut.vdd, "0": 0.0}.get(dc)
            if level is None:
                hi, lo = dut.levels(i)
                level = hi if dc.endswith("_h") else lo
            conn[wire] = f"k{k}_ac"
            dk.lines.append(f"{src} k{k}_ac 0 DC {level:.7g} AC 1")
        dk.ac.append(src)
        oc, nodes = dk.outputs(k, 5e-15)
        conn.update(oc)
        dk.instance(k, conn)
    got = dk.run(Path(work) / "cap")
    out = {"_seconds": got["_seconds"]}
    for k, (i, wire, st) in enumerate(jobs):
        out.setdefault(wire, []).append(abs(got[f"ac:vac{k}"]) / (2 * math.pi * AC_FREQ) * 1e15)
    return out


def _check_caps(lib, dut, caps, rows):
    """Each input pin's capacitance (and rise/fall_capacitance) against the mean over its two
    states, within TOL_CAP or ABS_CAP."""
    f = []
    cell = lib.cells[dut.name]
    for pin, vals in caps.items():
        if pin.startswith("_"):
            continue
        ref = sum(vals) / len(vals)
        g = cell.sub("pin", pin)
        if not g:
            f.append(f"pin {pin}: not in the Liberty")
            continue
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if attr not in g[0].attrs:
                continue
            v = float(g[0].attrs[attr])
            ok = abs(v - ref) <= max(TOL_CAP * ref, ABS_CAP)
            rows.append({"pin": pin, "related": "", "point": None, "entry": attr, "lib": v, "ref": ref, "ok": ok,
                         "err": (v - ref) / ref if ref else None})
            if not ok:
                f.append(f"pin {pin} {attr} {v} fF, simulated {ref:.4f} fF (states {', '.join(f'{x:.4f}' for x in vals)})")
    return f


# --------------------------------------------------------------------------- comparing

def _close(lib_v, ref, rel, ab):
    return abs(lib_v - ref) <= max(rel * abs(ref), ab)


def compare_pairs(rows, where, lib_r, lib_f, ref_r, ref_f, rel, ab, what):
    """One (rise, fall) pair of table entries against the reference pair; appends rows
    (where, what, lib, ref, ok) and returns the failures."""
    fails = []
    for e, lv, rv in (("rise", lib_r, ref_r), ("fall", lib_f, ref_f)):
        ok = lv is not None and _close(lv, rv, rel, ab)
        rows.append({**where, "entry": f"{what[e]}", "lib": lv, "ref": rv,
                     "err": None if lv is None else (lv - rv) / rv, "ok": ok})
        if not ok:
            fails.append(f"{what[e]} {'missing' if lv is None else f'{lv:.3f}'} vs {rv:.3f} "
                         f"({'' if lv is None else f'{(lv - rv) / rv:+.1%}'})")
    if None not in (lib_r, lib_f) and abs(ref_r - ref_f) > SWAP_NOISE * max(ref_r, ref_f):
        right = abs(lib_r - ref_r) + abs(lib_f - ref_f)
        swapped = abs(lib_r - ref_f) + abs(lib_f - ref_r)
        if not right < swapped:
            fails.append(f"{what['rise']}/{what['fall']} ({lib_r:.3f}/{lib_f:.3f}) fit the reference's "
                         f"fall/rise ({ref_f:.3f}/{ref_r:.3f}) better than its rise/fall: swapped")
    return fails


def _worst(entries):
    return max(v for v, *_ in entries) if entries else None


_SIM_CACHE = {}


def simulate(dut, text, pts, work):
    """The value-independent benches of a cell at a corner (combinational arcs, CK->Q):
    {'arcs', 'notes', 'kind', 'clock', 'clock_problems', 'seconds'}. Cached per process by
    (cell, corner, points, netlist): a damaged copy of the same Liberty re-uses them."""
    key = (dut.name, dut.corner_name, tuple(pts), hashlib.sha1(text.encode()).hexdigest())
    if key in _SIM_CACHE:
        return _SIM_CACHE[key]
    out = {"arcs": {}, "notes": [], "kind": None, "clock": {}, "clock_problems": [], "seconds": 0.0}
    if dut.clocks:
        # a latch: its data moves Q while CK_P is high (transparent); else a flip-flop (or a
        # divider, without data): Q moves only at the rising CK_P edge
        out["kind"], sec = probe_kind(dut, text, pts, work)
        dut.seq = out["kind"]
        dk, copies, tstop = clock_plan(dut, text, pts)
        w = dk.run(Path(work) / "clock", tstop)
        out["seconds"] += sec + w["_seconds"]
        out["clock"], out["clock_problems"] = clock_measure(dut, w, copies, tstop)
    ins = [i for i in dut.inputs if i not in dut.clocks]
    # combinational arcs, clocks held at their enable level (a flip-flop has none: its master
    # would sit at its balanced point with CK held high)
    if ins and out["kind"] in (None, "latch"):
        dk, copies, tstop = comb_plan(dut, text, pts)
        w = dk.run(Path(work) / "comb", tstop)
        out["seconds"] += w["_seconds"]
        out["arcs"], out["notes"], incomplete, _ = comb_measure(dut, w, copies, tstop)
        if incomplete:
            # a slow cell (cml2cmos_1: several hundred ps) has not finished the first edge
            # GAP after its input ramp: its 'after' edge comes GAP after the output has passed
            # 80 % of the opposite edge (measured on a run with the edges far apart)
            dk, copies, tstop = comb_plan(dut, text, pts, {pt: LONG_GAP for pt in incomplete}, first_only=True)
            w = dk.run(Path(work) / "comb_long", tstop)
            out["seconds"] += w["_seconds"]
            late = comb_measure(dut, w, copies, tstop)[3]
            gaps = {pt: GAP + late.get(pt, 0.0) for pt in incomplete}
            dk, copies, tstop = comb_plan(dut, text, pts, gaps)
            w = dk.run(Path(work) / "comb_gap", tstop)
            out["seconds"] += w["_seconds"]
            out["arcs"], out["notes"], still, _ = comb_measure(dut, w, copies, tstop)
            out["notes"] += [f"after history at {pt}: {gaps[pt] * 1e12:.0f} ps after the input ramp (the output "
                             f"passes 80 % {late.get(pt, 0.0) * 1e12:.0f} ps after it)" for pt in sorted(gaps)]
            out["gaps"] = gaps
            if still:
                raise S.SimError(f"libverify: {dut.name} {dut.corner_name}: the output does not finish its edge "
                                 f"within {max(gaps.values()) * 1e12:.0f} ps")
    out["static"] = static_currents(dut, text, work)
    out["caps"] = input_caps(dut, text, work)
    out["seconds"] += out["static"]["_seconds"] + out["caps"]["_seconds"]
    _SIM_CACHE[key] = out
    return out


def verify_cell(lib_path, name, corner, text, work):
    """Every check above for one cell at one corner. Returns a dict with 'findings'
    (strings; empty when the Liberty agrees), 'rows' (each compared entry), 'seconds'
    (ngspice wall time) and 'notes'."""
    lib = Library(lib_path)
    if name not in lib.cells:
        return {"cell": name, "corner": corner, "findings": [f"{name}: not in {Path(lib_path).name}"], "rows": [],
                "notes": [], "seconds": 0.0}
    dut = Dut(name, corner, lib)
    work = Path(work)
    findings = list(dut.conditions)
    rows = []
    pts = points_of(lib, name)
    if not pts:
        return {"cell": name, "corner": corner, "findings": [f"{name} {corner}: no delay table at all"],
                "rows": [], "notes": [], "seconds": 0.0}
    sim = simulate(dut, text, pts, work)
    dut.seq = sim["kind"]
    secs = sim["seconds"]
    findings += _check_comb(lib, dut, sim["arcs"], pts, rows)
    findings += _check_leakage(lib, dut, sim["static"], rows)
    findings += _check_caps(lib, dut, sim["caps"], rows)
    if dut.clocks:
        ck = dut.clocks[0]
        kind = sim["kind"]
        seq = lib.seq_group(name)
        want = ("enable", f"{ck}_P") if kind == "latch" else ("clocked_on", f"{ck}_P")
        if seq is None or seq[0] != kind or seq[1].get(want[0]) != want[1]:
            findings.append(f"{'no latch/ff group' if seq is None else f'{seq[0]} group {seq[1]}'}; simulated: a "
                            f"{'latch transparent while' if kind == 'latch' else 'flip-flop sampling at the rising edge of'}"
                            f" {ck}_P ({kind} {want[0]} : {want[1]})")
        findings += sim["clock_problems"]
        findings += _check_clock(lib, dut, sim["clock"], pts, rows)
        data = [x for x in dut.inputs if x not in dut.clocks]
        if data:
            dpin = dut.lib_pin(data[0])
            cpts = points_of(lib, name, ("rise_constraint", "fall_constraint"))
            closing = "falling" if kind == "latch" else "rising"
            dk, copies, tstop, tables = cons_plan(dut, text, lib, kind, cpts or [])
            for typ in ("setup", "hold"):
                tt = tables.get(typ, (None,))[0]
                if tt != f"{typ}_{closing}":
                    findings.append(f"{dpin}: {typ} timing_type {tt}, simulated checking edge: {typ}_{closing}"
                                    f" ({'the latch closes' if kind == 'latch' else 'the flip-flop samples'} at the "
                                    f"{closing} {ck}_P edge)")
            if copies:
                key = ("cons", name, corner, kind, tuple(cpts), hashlib.sha1(text.encode()).hexdigest(),
                       tuple((c["pt"], c["new"], c["hist"], c["role"], c["value"]) for c in copies))
                if key not in _SIM_CACHE:
                    w = dk.run(work / "cons", tstop, CONS_MAXSTEP)
                    secs += w["_seconds"]
                    _SIM_CACHE[key] = cons_measure(dut, kind, w, copies, tstop)
                crow, probs = _SIM_CACHE[key]
                findings += probs
                for pt, side, role, value, by, ok, what in crow:
                    typ = role.split("_")[0]
                    rows.append({"pin": dpin, "related": f"{ck}_P", "point": pt, "entry": f"{typ} {side} {role}",
                                 "lib": value, "ref": what, "ok": ok, "err": None})
                    if not ok:
                        crit = f"{'D->Q' if kind == 'latch' else 'CK->Q'} pushout {SETUP_PUSHOUT:.0%}" \
                            if typ == "setup" else f"Q glitch {HOLD_GLITCH:.0%}"
                        findings.append(f"{dpin} {typ} {side} at CK {pt[0]:g} / D {pt[1]:g} ps = {value:.3f}: D "
                                        f"{CONS_MARGIN if role.endswith('_ok') else CONS_SLACK:g} ps "
                                        f"{'earlier' if role in ('setup_ok', 'hold_bad') else 'later'}"
                                        f" ({what}) {'misses' if role.endswith('ok') else 'still meets'} the criterion "
                                        f"({crit}) {'in some history' if role.endswith('ok') else 'in every history'}")
    findings = [f"{name} {corner}: {f}" for f in findings]
    return {"cell": name, "corner": corner, "findings": findings, "rows": rows, "notes": sim["notes"],
            "seconds": secs}


def _lib_arcs(lib, dut, pin, types):
    return [(a, t) for a, t in lib.timings(dut.name, pin) if a.get("timing_type", "combinational") in types]


def _check_comb(lib, dut, arcs, pts, rows):
    f = []
    ins = [i for i in dut.inputs if i not in dut.clocks]
    for o in dut.outputs:
        pols = ("P", "N") if dut.pins[o]["kind"] == "diff" else ("P",)
        for pol in pols:
            pin = dut.lib_pin(o, pol)
            lib_arcs = {a.get("related_pin"): (a, t) for a, t in _lib_arcs(lib, dut, pin, ("combinational",))}
            for i in ins:
                rel = dut.lib_pin(i)
                sim = arcs.get((i, o))
                have = lib_arcs.get(rel)
                if sim is None and have is None:
                    continue
                if sim is None:
                    f.append(f"{pin} from {rel}: the Liberty has an arc, the simulation none ({rel} moves nothing)")
                    continue
                if have is None:
                    f.append(f"{pin} from {rel}: the simulation has an arc ({sim['sense']}), the Liberty none")
                    continue
                attrs, tabs = have
                sense = sim["sense"] if pol == "P" else _FLIP[sim["sense"]]
                if attrs.get("timing_sense") != sense:
                    f.append(f"{pin} from {rel}: timing_sense {attrs.get('timing_sense')}, simulated {sense}")
                for pt in pts:
                    where = {"pin": pin, "related": rel, "point": pt}
                    ref = {e: sim["edges"].get((pt, pol, e)) for e in ("rise", "fall")}
                    if None in ref.values():
                        f.append(f"{pin} from {rel} at {pt}: the simulation saw no output "
                                 f"{' and '.join(e for e, v in ref.items() if v is None)}")
                        continue
                    f += _pair_fails(pin, rel, pt, tabs, ref, rows, where)
    return f


def _pair_fails(pin, rel, pt, tabs, ref, rows, where):
    f = []
    for kind, (rk, fk), rel_tol, ab in (("delay", ("cell_rise", "cell_fall"), TOL_DELAY, ABS_DELAY),
                                        ("tran", ("rise_transition", "fall_transition"), TOL_TRAN, ABS_TRAN)):
        lib_r = tabs[rk].at(*pt) if rk in tabs else None
        lib_f = tabs[fk].at(*pt) if fk in tabs else None
        rr, rf = _worst(ref["rise"][kind]), _worst(ref["fall"][kind])
        n0 = len(rows)
        fails = compare_pairs(rows, where, lib_r, lib_f, rr, rf, rel_tol, ab, {"rise": rk, "fall": fk})
        for row, e in zip(rows[n0:], ("rise", "fall")):     # the worst of each history, for the record
            row["by"] = {h: _worst([x for x in ref[e][kind] if x[1] == h]) for h in HISTORIES}
        f += [f"{pin} from {rel} at {pt[0]:g} ps / {pt[1]:g} fF: {x}" for x in fails]
    return f


def _check_clock(lib, dut, res, pts, rows):
    f = []
    ck = dut.clocks[0]
    o = dut.outputs[0]
    for pol in ("P", "N"):
        pin = dut.lib_pin(o, pol)
        edges = [(a, t) for a, t in lib.timings(dut.name, pin) if a.get("related_pin") == f"{ck}_P"
                 and a.get("timing_type", "combinational") != "combinational"]
        if len(edges) != 1 or edges[0][0].get("timing_type") != "rising_edge":
            f.append(f"{pin} from {ck}_P: timing_type(s) {[a.get('timing_type') for a, _ in edges]}, "
                     "simulated: Q moves at the rising CK_P edge (rising_edge)")
            if not edges:
                continue
        tabs = edges[0][1]
        for pt in pts:
            ref = {e: res.get((pt, pol, e)) for e in ("rise", "fall")}
            if None in ref.values():
                continue
            f += _pair_fails(pin, f"{ck}_P", pt, tabs, ref, rows, {"pin": pin, "related": f"{ck}_P", "point": pt})
    return f

"""lib/reports/summary.md: the library's cells next to the kit's CMOS cells.

Numbers come from our Liberty files (lib/liberty/pair_audit_{typ,slow}.lib),
the cells' spec.yaml, and the kit's sg13g2_stdcell Liberty (typ 1.20 V 25 C,
slow 1.08 V 125 C), all read at the same point: 20 ps input transition and
5 fF load (bilinear interpolation in the tables; the kit's delays are single
ended, ours differential). `pair-audit summary` rewrites the file; --check
only compares.
"""
import re
import sys
from pathlib import Path

from . import CELLS_DIR, ROOT
from .kit import InputError, pdk_root
from . import liberty as L

OUT = ROOT / "lib/reports/summary.md"
KIT_LIBS = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
PAIRS = {"cml_buf_1": "sg13g2_buf_1", "cml_ef_1": "sg13g2_buf_1", "cml_and2_1": "sg13g2_and2_1",
         "cml_xor2_1": "sg13g2_xor2_1", "cml_dlatch_1": "sg13g2_dlhq_1"}
SLEW_PS, LOAD_FF = 20.0, 5.0


def _nums(s):
    return [float(x) for x in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)]


def _interp1(xs, x):
    if x <= xs[0]:
        return 0, 0, 0.0
    if x >= xs[-1]:
        n = len(xs) - 1
        return n - 1, n, (x - xs[n - 1]) / (xs[n] - xs[n - 1])
    for k in range(1, len(xs)):
        if x <= xs[k]:
            return k - 1, k, (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def bilinear(i1, i2, rows, x1, x2):
    if len(rows) == 1:
        rows = rows * 2
        i1 = [i1[0], i1[0] + 1] if len(i1) == 1 else i1
    a0, a1, fa = _interp1(i1, x1)
    b0, b1, fb = _interp1(i2, x2)
    r0 = rows[a0][b0] + (rows[a0][b1] - rows[a0][b0]) * fb
    r1 = rows[a1][b0] + (rows[a1][b1] - rows[a1][b0]) * fb
    return r0 + (r1 - r0) * fa


class Lib:
    """Read a Liberty file (ours or the kit's) for delays at one point."""

    def __init__(self, path):
        self.path = Path(path)
        root = L.parse_groups(self.path.read_text())
        self.lib = root[3][0]
        a = self.lib[2]
        self.tunit = 1e3 if a.get("time_unit", "").strip('"') == "1ns" else 1.0       # -> ps
        cl = self.lib[2].get("capacitive_load_unit") or ["1, ff"]
        self.cunit = 1e3 if "pf" in cl[0].lower() else 1.0                               # -> fF
        lp = a.get("leakage_power_unit", "1mW").strip('"')
        self.punit = {"1mW": 1.0, "1uW": 1e-3, "1nW": 1e-6, "1pW": 1e-9}.get(lp, 1.0)  # -> mW
        self.templates = {}
        for g in self.lib[3]:
            if g[0] == "lu_table_template":
                self.templates[g[1]] = g[2]
        self.cells = {g[1]: g for g in self.lib[3] if g[0] == "cell"}

    def _table(self, tb):
        t = self.templates.get(tb[1], {})
        i1 = _nums((tb[2].get("index_1") or t.get("index_1"))[0])
        i2 = _nums((tb[2].get("index_2") or t.get("index_2") or ["0"])[0])
        v1 = (t.get("variable_1") or "input_net_transition")
        rows = [_nums(r) for r in re.findall(r'"([^"]*)"', tb[2]["values"][0])]
        if "capacitance" in v1:  # load first: swap to (slew, load)
            rows = [list(r) for r in zip(*rows)]
            i1, i2 = i2, i1
        return i1, i2, rows

    def delays(self, cell, out_pin=None):
        """[(related pin, out pin, timing_type, rise ps, fall ps)] at SLEW_PS, LOAD_FF."""
        res = []
        for p in self.cells[cell][3]:
            if p[0] != "pin" or p[2].get("direction") != "output" or (out_pin and p[1] != out_pin):
                continue
            for tm in p[3]:
                if tm[0] != "timing":
                    continue
                tt = tm[2].get("timing_type", "combinational")
                v = {}
                for tb in tm[3]:
                    if tb[0] in ("cell_rise", "cell_fall"):
                        i1, i2, rows = self._table(tb)
                        v[tb[0]] = self.tunit * bilinear(i1, i2, rows, SLEW_PS / self.tunit, LOAD_FF / self.cunit)
                if v:
                    res.append((tm[2].get("related_pin"), p[1], tt, v.get("cell_rise"), v.get("cell_fall")))
        return res

    def pin_caps(self, cell):
        return {p[1]: float(p[2]["capacitance"]) * self.cunit for p in self.cells[cell][3]
                if p[0] == "pin" and p[2].get("direction") == "input" and "capacitance" in p[2]}

    def area(self, cell):
        return float(self.cells[cell][2]["area"])

    def leakage_mW(self, cell):
        return float(self.cells[cell][2].get("cell_leakage_power", 0)) * self.punit


def _avg(xs):
    xs = [x for x in xs if x is not None]
    return sum(xs) / len(xs) if xs else None


def _f(x, nd=1):
    return "-" if x is None else f"{x:.{nd}f}"


def cell_rows(ours, kit, cell):
    """Per corner: our mean delay (_P outputs from _P inputs, data arcs and
    clock arcs separately), the kit cell's."""
    out = {}
    for c in ours:
        d = ours[c].delays(cell)
        data = [x for x in d if x[2] == "combinational" and x[0].endswith("_P") and x[1].endswith("_P")]
        clk = [x for x in d if x[2] == "rising_edge" and x[1].endswith("_P")]
        kd = kit[c].delays(PAIRS[cell]) if cell in PAIRS else []
        kdata = [x for x in kd if x[2] == "combinational"]
        kclk = [x for x in kd if x[2] == "rising_edge"]
        out[c] = {"data": _avg([v for x in data for v in x[3:]]),
                  "data_max": max([v for x in data for v in x[3:]], default=None),
                  "clk": _avg([v for x in clk for v in x[3:]]),
                  "kit_data": _avg([v for x in kdata for v in x[3:]]),
                  "kit_data_max": max([v for x in kdata for v in x[3:]], default=None),
                  "kit_clk": _avg([v for x in kclk for v in x[3:]])}
    return out


def build(lib_dir=None):
    lib_dir = Path(lib_dir or L.LIB_DIR)
    ours = {c: Lib(lib_dir / f"{L.lib_name(c)}.lib") for c in L.CORNER_NAMES}
    kdir = pdk_root() / "libs.ref/sg13g2_stdcell/lib"
    kit = {c: Lib(kdir / f) for c, f in KIT_LIBS.items()}
    import yaml
    lines = ["# pair-audit cells next to the kit's CMOS cells", "",
             "Generated by `pair-audit summary` (pair_audit/summary.py) from lib/liberty/pair_audit_{typ,slow}.lib,",
             "the cells' spec.yaml and the kit's sg13g2_stdcell Liberty. Do not edit by hand.", "",
             f"All delays at {SLEW_PS:g} ps input transition and {LOAD_FF:g} fF load, read from the tables "
             "(bilinear interpolation). Ours: differential, 3.3 V/25 C (typ) and 3.0 V/125 C (slow), "
             "mean of rise and fall over the data arcs (X_P to Z_P); the kit's: single-ended CMOS at "
             "1.20 V/25 C (typ) and 1.08 V/125 C (slow), mean over its arcs. Latch: D->Q transparent and "
             "CK->Q (kit: D->Q and GATE->Q of sg13g2_dlhq_1). Power: ours is static (bias current x VCC, "
             "drawn at any frequency); the kit's is leakage only (its power is dynamic, C V^2 f).", "",
             "| cell | area um2 | tail mA (spec) | static mW typ | input cap fF (A_P/B_P/D_P/CK_P) | delay typ ps | delay slow ps | clock->Q typ/slow ps | kit cell | kit area um2 | kit leakage mW typ | kit input cap fF | kit delay typ ps | kit delay slow ps | kit clock->Q typ/slow ps |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    ratios = []
    for cell in sorted(ours["typ"].cells):
        if cell.startswith("cml_fill"):
            continue
        spec = yaml.safe_load((CELLS_DIR / cell / "spec.yaml").read_text()) or {}
        r = cell_rows(ours, kit, cell)
        caps = ours["typ"].pin_caps(cell)
        capstr = "/".join(_f(v, 2) for k, v in caps.items() if k.endswith("_P"))
        k = PAIRS.get(cell)
        kc = "/".join(_f(v, 2) for v in kit["typ"].pin_caps(k).values()) if k else "-"
        if k and cell != "cml_ef_1":
            ratios.append((r["typ"]["data"], r["typ"]["kit_data"], ours["typ"].area(cell), kit["typ"].area(k)))
        lines.append(
            f"| {cell} | {_f(ours['typ'].area(cell), 2)} | {_f(spec.get('tail_current', 0) * 1e3, 2)} | "
            f"{_f(ours['typ'].leakage_mW(cell), 3)} | {capstr} | {_f(r['typ']['data'])} | {_f(r['slow']['data'])} | "
            f"{_f(r['typ']['clk'])}/{_f(r['slow']['clk'])} | {k or '-'} | {_f(kit['typ'].area(k), 2) if k else '-'} | "
            f"{('%.2e' % kit['typ'].leakage_mW(k)) if k else '-'} | {kc} | "
            f"{_f(r['typ']['kit_data']) if k else '-'} | {_f(r['slow']['kit_data']) if k else '-'} | "
            f"{(_f(r['typ']['kit_clk']) + '/' + _f(r['slow']['kit_clk'])) if k and r['typ']['kit_clk'] else '-'} |")
    fills = [c for c in sorted(ours["typ"].cells) if c.startswith("cml_fill")]
    if fills:
        lines += ["", "Fill cells: " + ", ".join(f"{c} ({_f(ours['typ'].area(c), 2)} um2)" for c in fills) + "."]
    if ratios:
        sp = [k / o for o, k, _, _ in ratios if o and k]
        ar = [ka and oa / ka for _, _, oa, ka in ratios]
        lines += ["", f"Reading (computed from the rows above, cells with a kit counterpart except cml_ef_1): "
                  f"at typ our cells are {min(sp):.0f} to {max(sp):.0f} times faster than the kit's 1.2 V CMOS cells "
                  f"at the same transition and load, {min(ar):.0f} to {max(ar):.0f} times larger, and draw their "
                  "bias current all the time (mW per cell against the kit's pW-to-nW leakage)."]
    lines.append("")
    return "\n".join(lines)


def add_arguments(p):
    p.add_argument("--check", action="store_true", help="compare with the committed file, do not write")


def run(args):
    text = build()
    if args.check:
        ok = OUT.is_file() and OUT.read_text() == text
        print(f"{OUT}: {'up to date' if ok else 'DIFFERS from the Liberty files'}")
        return 0 if ok else 1
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(text)
    print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(prog="pair-audit summary")
    add_arguments(ap)
    try:
        sys.exit(run(ap.parse_args()))
    except InputError as e:
        print(f"pair-audit summary: error: {e}", file=sys.stderr)
        sys.exit(2)

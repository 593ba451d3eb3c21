"""How often ngspice's plain DC solve misses an operating point of a correct CML cell,
and how often the re-solve methods of pair_audit/checks/dcop.py do (issue 28).

The CML.headroom bench of a hand netlist (default ../shared/cases/c-02, cml_buf_1's
circuit under other names) as `pair-audit cml --no-layout` builds it (tail current and
swing worked out from VB, as the command does), swept over VB at one corner: every VB
and input state one operating point, in one deck per job (the points of a job share an
ngspice process, as a corner's states do in the check). Prints the points with no
answer per method:

  plain         ngspice's `op` (what the check runs first)
  selft0        the same with the HBTs' self-heating off (selft=0): not a method of
                the check (it changes the circuit), the cause's control
  continuation  dcop's temperature continuation from 25 C

  .venv/bin/python bench/dcop.py --supply VCC=3.3:3.0 --step 0.00005 --method plain
  .venv/bin/python bench/dcop.py --supply VCC=3.3:3.0 --step 0.00005 --method continuation
  .venv/bin/python bench/dcop.py --corner typ --step 0.0005

Measured (ngspice 45, 3 jobs, about 4 min each at 0.05 mV): slow (hbt_wcs, 125 C,
3.0 V), VB 1.45..1.75 V in 0.05 mV steps: plain 49 of 12002 with no answer (VB 1.48 V
state 1 and 1.60 V state 0 among them, the points `pair-audit cml` missed), selft0 0,
continuation 0. With VCC=3.3:3.0:3.6 in 0.5 mV steps: typ (25 C, 3.3 V), cold (-40 C,
3.0 V), fast (hbt_bcs, -40 C, 3.6 V) plain 0 of 1202 each; slow 3 of 1202.
"""
import argparse
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pair_audit.checks import cml, dcop       # noqa: E402

C02 = Path(__file__).resolve().parent.parent.parent / "shared" / "cases" / "c-02" / "my_buf.cdl"


def bench(cdl, cell, supply, vb):
    """(ngspice subckt, bench, spec, corner table) of the DC bench at bias VB=vb."""
    spec, _ = cml.apply_options({}, SimpleNamespace(supply=[supply], bias=[f"VB={vb!r}"], tail_current=None,
                                                    output_load=None))
    ckt = cml.ckt_from_cdl(cdl, cell)
    topo = cml.topology(ckt, spec)
    lim = cml.load_limits()
    itail, _ = cml.estimate_tail_current(topo, spec, lim)
    spec = dict(spec, tail_current=itail, swing=itail * min(cml._res_ohm(r) for rs in topo.loads.values() for r in rs))
    from pair_audit.library.sim import cdl_ports
    ports = cdl_ports(Path(cdl).read_text(), cell)
    plan = cml.bench_plan(topo, spec, ports, lim)
    text, bports, names, hbts = cml.bench_netlist(ckt, cml.BENCH_SUBCKT, ports)
    return text, (bports, names, hbts, plan), spec, cml.corner_table(spec)


def job(args):
    """One deck of many VB values; -> [(vb, state) with no answer]."""
    a, vbs, work = args
    work.mkdir(parents=True, exist_ok=True)
    head, ctl = None, [".control"]
    for k, vb in enumerate(vbs):
        text, b, spec, table = bench(a.cdl, a.cell, a.supply, vb)
        deck = cml.op_decks(text, cml.BENCH_SUBCKT, spec, table, cml.load_limits(), [a.corner], work, b)[0][1]
        h, ops = dcop.deck_ops(deck.read_text())
        head = head or h
        # this VB's sources (bias, supply) as alters, then each state under its own tag
        srcs = [f"alter {m.group(1).lower()} dc={m.group(2)}" for m in re.finditer(r"^(V\S+) \S+ 0 (\S+)$", h, re.M)]
        for si, (settings, block) in enumerate(ops):
            block = [l.replace(f"VCE {si} ", f"VCE {k}_{si} ") for l in block]
            lines = block if a.method != "continuation" else dcop.method_lines("temperature continuation", h,
                                                                               settings, block)
            ctl += srcs + settings + lines + ["destroy all"]    # one plot at a time (thousands are slow)
    if a.method == "selft0":
        (work / "cell.sp").write_text(re.sub(r"(npn13G2\S* Nx=\d+)", r"\1 selft=0", text))
    deck = work / "sweep.cir"
    deck.write_text(head + "\n".join(ctl + ["quit", ".endc", ".end", ""]))
    out, _ = dcop.ngspice(deck, 7200)
    # a point answered: a VCE and VBE number for every HBT (a failed solve echoes none)
    got = {}
    for m in re.finditer(r"^VCE (\d+)_(\d+) \S+ [-+\d.eE]+ [-+\d.eE]+\s*$", out, re.M):
        got[m.groups()] = got.get(m.groups(), 0) + 1
    nstates, ndev = len(ops), len(b[2])
    return len(vbs) * nstates, [(vbs[k], si) for k in range(len(vbs)) for si in range(nstates)
                                if got.get((str(k), str(si))) != ndev]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cdl", type=Path, default=C02)
    ap.add_argument("--cell", default="my_buf")
    ap.add_argument("--supply", default="VCC=3.3:3.0:3.6")
    ap.add_argument("--corner", default="slow", choices=["typ", "slow", "cold", "fast"])
    ap.add_argument("--method", default="plain", choices=["plain", "selft0", "continuation"])
    ap.add_argument("--lo", type=float, default=1.45)
    ap.add_argument("--hi", type=float, default=1.75)
    ap.add_argument("--step", type=float, default=0.001)
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args()
    if not a.cdl.is_file():
        sys.exit(f"bench/dcop.py: no netlist {a.cdl}")
    n = int(round((a.hi - a.lo) / a.step)) + 1
    vbs = [round(a.lo + k * a.step, 6) for k in range(n)]
    work = Path(tempfile.mkdtemp(prefix="dcop-"))
    with ThreadPoolExecutor(a.jobs) as ex:
        done = list(ex.map(job, [(a, vbs[j::a.jobs], work / f"job{j}") for j in range(a.jobs)]))
    missed = sorted(m for _, r in done for m in r)
    print(f"{a.cell} {a.corner} {a.method}: VB {a.lo}..{a.hi} V step {a.step * 1e3:g} mV: {len(missed)} of "
          f"{sum(t for t, _ in done)} operating points with no answer{': ' if missed else ''}"
          + ", ".join(f"VB {v:g} state {s}" for v, s in missed[:30]) + f" (decks in {work})")


if __name__ == "__main__":
    main()

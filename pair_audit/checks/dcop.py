"""DC operating points of the checks' ngspice benches (CML.headroom, CML.em).

Why a plain `op` is not enough: at 125 C ngspice's DC solve of the kit's npn13G2
(VBIC with self-heating) now and then makes a NaN on a device's thermal node.
ngspice zeroes the first such NaN of a process and no other ("The temperature
limiting function received NaN", devsup.c DEVlimitlog); the solve then fails
through gmin stepping, source stepping and the transient operating point ("Timestep
too small"), and the process cannot solve that point again afterwards (the same
continuation that finds it in a fresh process fails after it). Measured with
bench/dcop.py on ../shared/cases/c-02 (cml_buf_1's circuit) at slow (hbt_wcs/res_wcs,
125 C, 3.0 V), VB 1.45..1.75 V in 0.05 mV steps, both input states: 49 of 12002
plain solves failed, none with the self-heating off (selft=0); at typ (25 C), cold
and fast (-40 C) none of 1202 each (0.5 mV steps). A circuit that has an operating
point is not at fault when ngspice misses it.

So every bench solves its points as before (one `op` per point, all in one deck
per corner), and each point that gives no answer is solved again, alone in a fresh
ngspice process, by the METHODS in turn:
  1. temperature continuation: `dc temp 25 T` in five steps, each step starting
     from the last solution; the point at T is the operating point (the same
     12002 points: none failed; where the plain solve converges both agree, tests/
     test_cml.py::test_continuation_reads_the_corner_temperature);
  2. the plain solve with gmin 1e-11 S instead of 1e-12 S (10 pA per volt across
     each junction).
A point that none of them finds is no finding about the circuit: the bench says
which point it could not solve and where its log is, and `pair-audit cml` exits 2.
"""
import os
import re
import subprocess
from pathlib import Path

from pair_audit.kit import pdk_root

CONT_FROM = 25.0       # C: where the plain solve has not been seen to fail
CONT_STEPS = 5
METHODS = ("temperature continuation", "gmin 1e-11 S")
TRIED = ("tried: ngspice's plain solve, then alone in a fresh process a temperature continuation from "
         f"{CONT_FROM:g} C and the plain solve with gmin 1e-11 S")


def ngspice(deck, timeout):
    """Run one deck in its folder; the log (without the rppd model's vmax notes) is
    written beside it. Returns (stdout, whole log); TimeoutExpired passes on."""
    deck = Path(deck)
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          env=env, timeout=timeout)
    log = "\n".join(l for l in (proc.stdout + proc.stderr).splitlines() if "vmax" not in l.lower())
    deck.with_suffix(".log").write_text(log)
    return proc.stdout, log


def deck_ops(text):
    """(head, [(settings, block)]): the netlist part of a deck and every `op` of its
    control section, with the option/alter lines in force at it (last value of each)
    and its own let/echo lines."""
    head, ctl = text.split(".control\n", 1)
    settings, ops = {}, []
    for line in ctl.splitlines():
        if line.startswith("option ") or line.startswith("alter "):
            settings[line.split("=")[0] if line.startswith("option ") else line.split(" dc=")[0]] = line
        elif line == "op":
            ops.append((list(settings.values()), ["op"]))
        elif ops and (line.startswith("echo ") or line.startswith("let ")):
            ops[-1][1].append(line)
    return head, ops


def _temperature(head, settings):
    t = None
    m = re.search(r"^\.temp\s+(\S+)", head, re.M | re.I)
    if m:
        t = float(m.group(1))
    for s in settings:
        m = re.fullmatch(r"option temp=(\S+)", s)
        if m:
            t = float(m.group(1))
    return 27.0 if t is None else t


def method_lines(method, head, settings, block):
    """Control lines solving one operating point by `method` and reading it with the
    point's own let/echo lines; None where the method adds nothing (a continuation
    to the temperature it starts from)."""
    if method == "gmin 1e-11 S":
        return ["option gmin=1e-11"] + block
    t = _temperature(head, settings)
    if abs(t - CONT_FROM) < 1e-6:
        return None
    node = (re.findall(r"\bv\(([^()]+)\)", " ".join(block)) or ["vcc"])[0]
    out = [f"dc temp {CONT_FROM:g} {t:g} {(t - CONT_FROM) / CONT_STEPS:.12g}",
           f"let pa_last = length(v({node})) - 1",
           # a sweep that stopped short leaves no point at T: its lines are not read
           f"if pa_last = {CONT_STEPS}"]
    for line in block[1:]:
        if line.startswith("let "):
            name, _, expr = line.partition("=")
            line = name + "=" + re.sub(r"\b([vi])\(([^()]+)\)", r"\1(\2)[pa_last]", expr)
        out.append(line)
    return out + ["end"]


def resolve(deck, missing, found_in, timeout):
    """Solve again the operating points `missing` (indexes into deck_ops of the deck)
    that the deck's own run gave no answer for: each alone in a fresh ngspice process,
    by METHODS in turn. found_in(index, stdout) says whether the point's lines came
    back complete. Returns ({index: (method, stdout)}, [indexes still unsolved])."""
    deck = Path(deck)
    head, ops = deck_ops(deck.read_text())
    found, left = {}, list(missing)
    if ops and len(left) == len(ops) > 1:
        # nothing of the deck came back (ngspice could not run it at all: a model it
        # cannot load, a netlist it refuses): one point first, the rest only if found
        found, rest = resolve(deck, left[:1], found_in, timeout)
        if rest:
            return found, left
        left = left[1:]
    for k, method in enumerate(METHODS):
        for i in list(left):
            lines = method_lines(method, head, *ops[i])
            if lines is None:
                continue
            path = deck.with_name(f"{deck.stem}_op{i}_m{k + 1}.cir")
            path.write_text(head + "\n".join([".control", *ops[i][0], *lines, "quit", ".endc", ".end", ""]))
            try:
                out, _ = ngspice(path, timeout)
            except subprocess.TimeoutExpired:
                continue
            if found_in(i, out):
                found[i] = (method, out)
                left.remove(i)
    return found, left

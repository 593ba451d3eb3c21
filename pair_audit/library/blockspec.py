"""The blocks' stated constraints (flow/constraints.yaml, issue 30) against the flow.

  check_sdc(name)      the block's SDC as OpenSTA reads it against the SDC built from
                       the spec: `write_sdc` of both, every constraint line on one side
                       and not on the other is a difference (any command);
  check_corners(name)  the Liberty files and the RC source each STA corner gets, as
                       the flow sets them up (block.corner_libs, block.BLOCKS
                       parasitics, block.rcx_rules, the OpenRCX and read_spef commands
                       of flow/pnr.tcl, sta.tcl, drv.tcl), against the spec's corners;
  check_liberty_limits the committed Liberty files' limits against the spec's;
  compare_reports      a committed block report against one regenerated from a run.

Each returns a list of differences (empty: agrees). tests/test_blockspec.py runs the
first three; tests/test_block.py, test_prbs.py and test_mixed_block.py the last.
"""
import re
import subprocess
from pathlib import Path

from pair_audit import ROOT
from pair_audit.kit import InputError
from pair_audit.library import block

SPEC = block.FLOW_DIR / "constraints.yaml"
TCL_FILES = ("pnr.tcl", "sta.tcl", "drv.tcl")
# commands that give a design wire R/C in OpenROAD / OpenSTA
RC_COMMANDS = ("extract_parasitics", "read_spef", "set_wire_rc", "set_layer_rc", "estimate_parasitics",
               "set_wire_load_model", "read_sdf", "setRC.tcl")


def load(path=SPEC):
    import yaml
    try:
        spec = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise InputError(f"constraints spec {path}: {e}")
    if not isinstance(spec, dict) or not isinstance(spec.get("blocks"), dict):
        raise InputError(f"constraints spec {path}: no blocks")
    return spec


def _block(spec, name):
    b = spec["blocks"].get(name)
    if b is None:
        raise InputError(f"constraints spec: no block {name}")
    return b


# --- the SDC ---------------------------------------------------------------------

def _num(v):
    return f"{float(v):g}"


def _ports(ps):
    return "[get_ports {" + " ".join(ps) + "}]"


def spec_sdc(name, spec=None):
    """The SDC text the spec states for block `name`."""
    b = _block(spec or load(), name)
    L = [f"# built from flow/constraints.yaml, block {name}"]
    for c, d in (b.get("clocks") or {}).items():
        L.append(f"create_clock -name {c} -period {_num(d['period'])} "
                 f"-waveform {{{' '.join(_num(w) for w in d['waveform'])}}} {_ports([d['source']])}")
    for c, d in (b.get("generated_clocks") or {}).items():
        L.append(f"create_generated_clock -name {c} -source [get_pins {{{d['source']}}}] -master_clock {d['master']} "
                 f"-divide_by {int(d['divide_by'])} [get_pins {{{d['pin']}}}]")
    for c in b.get("propagated_clocks") or []:
        L.append(f"set_propagated_clock [get_clocks {{{c}}}]")
    for e in b.get("input_transition") or []:
        L.append(f"set_input_transition {_num(e['value'])} {_ports(e['ports'])}")
    for kind in ("input_delay", "output_delay"):
        for e in b.get(kind) or []:
            L.append(f"set_{kind} {_num(e['value'])} -clock {e['clock']} {_ports(e['ports'])}")
    for e in b.get("load") or []:
        L.append(f"set_load {_num(e['value'])} {_ports(e['ports'])}")
    for kind in ("max_capacitance", "max_transition"):
        v = b.get(kind)
        if v is not None:
            L.append(f"set_{kind} {_num(v)} [current_design]")
    for when, v in (b.get("derate") or {}).items():
        L.append(f"set_timing_derate -{when} {_num(v)}")
    for p, v in (b.get("case_analysis") or {}).items():
        L.append(f"set_case_analysis {v} {_ports([p])}")
    L += list(b.get("exceptions") or [])
    return "\n".join(L) + "\n"


_WRITE_SDC_TCL = """\
foreach f $::env(LIB) { read_liberty $f }
read_verilog $::env(VERILOG)
link_design $::env(TOP)
read_sdc $::env(SDC)
write_sdc -no_timestamp -digits 4 $::env(OUT)
puts PAIR_AUDIT_SDC_DONE
"""


def written_sdc(name, sdc, out_dir, spec=None):
    """(lines, problems): the constraints OpenSTA holds after reading `sdc` on the
    block's netlist (our typ Liberty first, as flow/sta.tcl), one per line as its
    write_sdc writes them (continuations joined, numbers as %g, no comments), sorted;
    problems: OpenSTA's warnings and errors while reading."""
    b = _block(spec or load(), name)
    verilog = ROOT / b["verilog"]
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    v = block.parse_verilog(verilog)
    libs = block.corner_libs(verilog)["typ"]
    for f in libs:
        if not Path(f).is_file():
            raise InputError(f"Liberty file missing: {f}")
    if any(block.is_kit(m) for m, _, _ in v["instances"]):
        verilog = block.sta_netlist(verilog, out / "sta_netlist.v")
    (out / "write_sdc.tcl").write_text(_WRITE_SDC_TCL)
    target = out / "written.sdc"
    target.unlink(missing_ok=True)
    env = dict(__import__("os").environ, LIB=" ".join(libs), VERILOG=str(verilog), TOP=v["top"],
               SDC=str(Path(sdc).resolve()), OUT=str(target))
    p = subprocess.run(["sta", "-no_init", "-exit", str(out / "write_sdc.tcl")], cwd=out, env=env,
                       capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    problems = [ln.strip() for ln in log.splitlines() if re.match(r"\s*(Warning|Error)", ln)]
    if "PAIR_AUDIT_SDC_DONE" not in log or not target.is_file():
        return [], problems or [f"OpenSTA did not read {sdc} (exit {p.returncode})"]
    text = target.read_text().replace("\\\n", " ")
    lines = []
    for ln in text.splitlines():
        ln = " ".join(ln.split())
        if not ln or ln.startswith("#") or ln.startswith("current_design"):
            continue
        lines.append(re.sub(r"(?<![\w.])-?\d+\.\d+(?![\w.])", lambda m: _num(m.group(0)), ln))
    return sorted(lines), problems


def check_sdc(name, sdc=None, spec=None, out_dir=None):
    """Differences between block `name`'s SDC (default: the spec's sdc file) and the
    spec, both as OpenSTA reads them."""
    import tempfile
    spec = spec or load()
    b = _block(spec, name)
    diffs = []
    if block.BLOCKS.get(name, {}).get("sdc") != ROOT / b["sdc"]:
        diffs.append(f"{name}: the flow reads {block.BLOCKS.get(name, {}).get('sdc')}, the spec states {b['sdc']}")
    sdc = Path(sdc or ROOT / b["sdc"])
    out = Path(out_dir or tempfile.mkdtemp(prefix=f"blockspec_{name}_"))
    out.mkdir(parents=True, exist_ok=True)
    built = out / "spec.sdc"
    built.write_text(spec_sdc(name, spec))
    want, p_spec = written_sdc(name, built, out / "spec", spec)
    got, p_sdc = written_sdc(name, sdc, out / "sdc", spec)
    if p_spec:
        raise InputError(f"flow/constraints.yaml, block {name}: OpenSTA: {p_spec[0]}")
    diffs += [f"{sdc.name}: OpenSTA: {p}" for p in p_sdc]
    from collections import Counter
    cw, cg = Counter(want), Counter(got)
    diffs += [f"{sdc.name} has, the spec does not: {ln}" for ln in sorted((cg - cw).elements())]
    diffs += [f"the spec has, {sdc.name} does not: {ln}" for ln in sorted((cw - cg).elements())]
    return diffs


# --- the corners: Liberty files and RC -------------------------------------------

def _tcl_commands(text):
    """Tcl text -> [command text] with comments dropped and continuations joined
    (commands inside braces are found on their own lines)."""
    out = []
    for ln in text.replace("\\\n", " ").splitlines():
        ln = ln.strip()
        if not ln or ln.startswith("#"):
            continue
        out.append(ln)
    return out


def flow_corners(name, tcl=None, blocks=None):
    """(corners, problems): {corner: {"liberty": [file names], "rc": None or
    {extractor, rules (relative to $FLOW_HOME), model_index}}} as the flow sets up
    OpenSTA for block `name`, for the timing run (flow/sta.tcl) and for the design
    rule check (flow/drv.tcl, one corner per run); problems: what the derivation
    cannot place (an RC command it does not know, an env variable the flow does
    not set). tcl: {file name: text} in place of flow/*.tcl (damaged copies)."""
    tcl = dict(tcl or {})
    for f in TCL_FILES:
        tcl.setdefault(f, (block.FLOW_DIR / f).read_text())
    for f in sorted(block.FLOW_DIR.glob("*.tcl")):
        tcl.setdefault(f.name, f.read_text())
    b = (blocks or block.BLOCKS)[name]
    problems = []
    libs = block.corner_libs(b["verilog"])
    env_libs = block.corner_env(libs)

    def lib_names(files):
        return [Path(f).name if not Path(f).is_relative_to(ROOT) else str(Path(f).relative_to(ROOT)) for f in files]

    # the OpenRCX extraction of flow/pnr.tcl: the SPEF it writes, the rules, the model
    rcx = None
    pnr = _tcl_commands(tcl["pnr.tcl"])
    ext = [c for c in pnr if re.match(r"extract_parasitics\b", c)]
    corner_defs = [c for c in pnr if re.match(r"define_process_corner\b", c)]
    if len(ext) > 1 or len(corner_defs) > 1:
        problems.append(f"pnr.tcl: {len(ext)} extract_parasitics, {len(corner_defs)} define_process_corner "
                        "(the spec knows one extraction)")
    if ext and b.get("parasitics"):
        m = re.search(r"-ext_model_file\s+\$::env\((\w+)\)", ext[0])
        rules = block.rcx_env(True).get(m.group(1)) if m else None
        idx = re.search(r"-ext_model_index\s+(\d+)", corner_defs[0]) if corner_defs else None
        if not rules:
            problems.append(f"pnr.tcl: rules of `{ext[0]}` not set by the flow")
        else:
            r = Path(rules)
            home = block.flow_home()
            rcx = {"extractor": "openrcx", "rules": str(r.relative_to(home)) if r.is_relative_to(home) else str(r),
                   "model_index": int(idx.group(1)) if idx else None}
        if not any(re.match(r"write_spef\b", c) for c in pnr):
            problems.append("pnr.tcl: extracts but writes no SPEF")

    # which corner reads which Liberty and which SPEF
    def reads(cmds, corners, where):
        got = {c: {"liberty": [], "rc": None} for c in corners}

        def env_files(var):
            if var == "LIB" and len(corners) == 1:      # flow/drv.tcl: one corner per run
                return libs[corners[0]]
            return env_libs[var].split() if var in env_libs else None
        for c in cmds:
            loop = re.match(r"foreach\s+(\w+)\s+\$::env\((\w+)\)\s*\{(.*)\}\s*$", c)
            for m in re.finditer(r"\bread_liberty\s+(?:-corner\s+(\w+)\s+)?([^\s;}]+)", c):
                src = m.group(2)
                if loop and src == "$" + loop.group(1):
                    files = env_files(loop.group(2))
                else:
                    e = re.fullmatch(r"\$::env\((\w+)\)", src)
                    files = env_files(e.group(1)) if e else [src]
                if files is None:
                    problems.append(f"{where}: `{c}`: Liberty files the flow does not set")
                    continue
                for t in ([m.group(1)] if m.group(1) else corners):
                    if t not in got:
                        problems.append(f"{where}: read_liberty for an undefined corner {t}")
                    else:
                        got[t]["liberty"] += lib_names(files)
            for m in re.finditer(r"\bread_spef\b([^;]*)", c):
                opts = m.group(1)
                var = re.search(r"\$::env\((\w+)\)", opts)
                corner = re.search(r"-corner\s+(\w+)", opts)
                if not var or var.group(1) != "SPEF":
                    problems.append(f"{where}: `{c}`: a SPEF the flow does not extract")
                    continue
                for t in ([corner.group(1)] if corner else corners):
                    if t not in got:
                        problems.append(f"{where}: read_spef for an undefined corner {t}")
                    elif b.get("parasitics"):
                        got[t]["rc"] = rcx
        return got

    sta = _tcl_commands(tcl["sta.tcl"])
    dc = [c for c in sta if re.match(r"define_corners\b", c)]
    corners = dc[0].split()[1:] if dc else []
    if list(corners) != list(libs):
        problems.append(f"sta.tcl: corners {corners}, block.corner_libs gives {list(libs)}")
    timing = reads(sta, corners, "sta.tcl")
    drv_cmds = _tcl_commands(tcl["drv.tcl"])
    drv = {c: reads(drv_cmds, [c], "drv.tcl")[c] for c in libs}
    for c in libs:
        if drv[c] != timing.get(c):
            problems.append(f"drv.tcl's {c} run reads {drv[c]}, sta.tcl's {c} corner {timing.get(c)}")
    # no other RC source anywhere in flow/*.tcl
    for f, text in sorted(tcl.items()):
        for c in _tcl_commands(text):
            for k in RC_COMMANDS:
                if re.search(rf"(^|[\s\[/]){re.escape(k)}\b", c) and not (
                        (f == "pnr.tcl" and k == "extract_parasitics") or (f in ("sta.tcl", "drv.tcl") and k == "read_spef")):
                    problems.append(f"{f}: an RC command the spec does not know: {c}")
    return timing, problems


def spec_corners(name, spec=None):
    """{corner: {"liberty": [...], "rc": ...}} as the spec states them for block `name`."""
    spec = spec or load()
    b = _block(spec, name)
    kit = any(block.is_kit(m) for m, _, _ in block.parse_verilog(ROOT / b["verilog"])["instances"])
    out = {}
    for c, d in (b.get("corners") or {}).items():
        libs = [spec["liberty"][c]] + ([spec["liberty"][f"kit_{c}"]] if kit else [])
        rc = d.get("rc")
        if rc is not None and rc not in spec.get("rc", {}):
            raise InputError(f"flow/constraints.yaml, block {name}, corner {c}: no rc source {rc}")
        out[c] = {"liberty": libs, "rc": dict(spec["rc"][rc]) if rc else None}
    return out


def check_corners(name, tcl=None, spec=None, blocks=None):
    """Differences between the flow's corner set-up of block `name` and the spec's."""
    spec = spec or load()
    got, problems = flow_corners(name, tcl=tcl, blocks=blocks)
    want = spec_corners(name, spec)
    diffs = [f"{name}: {p}" for p in problems]
    for c in sorted(set(got) | set(want)):
        g, w = got.get(c), want.get(c)
        if g is None or w is None:
            diffs.append(f"{name}: corner {c} {'not in the flow' if g is None else 'not in the spec'}")
            continue
        if g["liberty"] != w["liberty"]:
            diffs.append(f"{name}, {c}: the flow reads Liberty {g['liberty']}, the spec states {w['liberty']}")
        if g["rc"] != w["rc"]:
            diffs.append(f"{name}, {c}: the flow's RC is {g['rc'] or 'none'}, the spec states {w['rc'] or 'none'}")
    b = _block(spec, name)
    if (block.BLOCKS if blocks is None else blocks)[name]["verilog"] != ROOT / b["verilog"]:
        diffs.append(f"{name}: the flow's Verilog is not the spec's {b['verilog']}")
    return diffs


# --- the Liberty's limits ---------------------------------------------------------

def check_liberty_limits(spec=None, files=None):
    """Differences between the committed Liberty files (typ and slow, ours; the kit's
    two) and the spec's limits. files: {corner: path} in place of ours."""
    from pair_audit.library.liberty import parse_groups
    spec = spec or load()
    lim = spec["liberty"]["limits"]
    diffs = []
    files = files or {c: ROOT / spec["liberty"][c] for c in ("typ", "slow")}
    for corner, path in files.items():
        lib = parse_groups(Path(path).read_text())[3][0]
        where = Path(path).name
        d = lib[2].get("default_max_transition")
        if d is None or float(d) != float(lim["default_max_transition"]):
            diffs.append(f"{where}: default_max_transition {d}, the spec states {lim['default_max_transition']}")
        for cell in (g for g in lib[3] if g[0] == "cell"):
            for pin in (p for p in cell[3] if p[0] == "pin"):
                key = f"{cell[1]}/{pin[1]}"
                mc = pin[2].get("max_capacitance")
                if pin[2].get("direction") == "output":
                    want = float((lim.get("max_capacitance_except") or {}).get(key, lim["max_capacitance"]))
                    if mc is None or float(mc) != want:
                        diffs.append(f"{where}: {key} max_capacitance {mc}, the spec states {want:g}")
                elif mc is not None:
                    diffs.append(f"{where}: {key} (an input) has max_capacitance {mc}")
                mt = pin[2].get("max_transition")
                if mt is None:
                    continue
                slews = [float(x) for tm in pin[3] if tm[0] == "timing" for tb in tm[3]
                         if tb[0] in ("rise_transition", "fall_transition")
                         for x in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", " ".join(
                             re.findall(r'"([^"]*)"', tb[2]["values"][0])))]
                want = lim["iface_max_transition_factor"] * max(slews) if slews else None
                if not cell[1].startswith(("cmos2cml", "cml2cmos")) or want is None \
                        or abs(float(mt) - want) > 1e-3 * want:
                    diffs.append(f"{where}: {key} max_transition {mt}: the spec states "
                                 f"{lim['iface_max_transition_factor']} x its largest table slew on the interface "
                                 "cells' outputs only")
        if lib[2].get("default_max_capacitance") is not None:
            diffs.append(f"{where}: default_max_capacitance {lib[2]['default_max_capacitance']} not in the spec")
    for c in ("typ", "slow"):
        path = block.kit_file(f"lib_{c}")
        head = path.read_text().split("\n  cell (", 1)[0]
        for k, v in (spec["liberty"].get("kit_limits") or {}).items():
            m = re.search(rf"^\s*{k}\s*:\s*([^;]+);", head, re.M)
            if not m or float(m.group(1)) != float(v):
                diffs.append(f"{path.name}: {k} {m.group(1) if m else None}, the spec states {v}")
    return diffs


# --- committed reports against a run ------------------------------------------------

_NUM = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
# wall times are the machine's, not the design's: never compared
TIMES = re.compile(r"^(Times|- Times) \(s")


def compare_reports(committed, regenerated, skip=()):
    """Differences between a committed block report and the one regenerated from a
    run (the same writer): line by line, every number exact (the flows are
    deterministic: two runs of each gave the same reports), the wall-time line and
    lines that start with a prefix in skip (both sides) left out."""
    import difflib

    def keep(text):
        return [ln.rstrip() for ln in text.splitlines()
                if not TIMES.match(ln) and not any(ln.startswith(s) for s in skip)]
    a, b = keep(committed), keep(regenerated)
    diffs = []
    sm = difflib.SequenceMatcher(a=[_NUM.sub("#", x) for x in a], b=[_NUM.sub("#", x) for x in b], autojunk=False)
    for op, i1, i2, j1, j2 in sm.get_opcodes():
        if op == "equal":
            diffs += [f"committed: {x}\n    run:       {y}" for x, y in zip(a[i1:i2], b[j1:j2]) if x != y]
            continue
        diffs += [f"committed only: {x}" for x in a[i1:i2]]
        diffs += [f"run only:       {y}" for y in b[j1:j2]]
    return diffs

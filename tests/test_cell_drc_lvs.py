"""Every cell of the library, built from source, through the kit's own DRC and LVS.

Parametrised over pair_audit.library.cells.cell_names(), so a new cells/<name>/ is
picked up without editing this file. Damaged copies (tests/cases/*.py with
CELL / EXPECT / damage) prove the checks can fail.

The abutment array of every cell with devices also goes through the kit LVS
against one hand schematic per instance (array.array_schematic): where two cells'
shapes touch across an edge their nets merge, which no spacing rule sees (issue 29);
the frame recipes marked ARRAY_LVS prove it fails on such a short.

Every resistor of each hand schematic is compared, on the kit's models, with the
resistor the layout draws (the kit LVS merges series pieces, so a schematic that
lumps them still matches; see "resistors as drawn" below); tests/cases/c2c_rd_lumped.cdl
proves the comparison fails on a lumped one.

The kit DRC of every layout here (each cell alone, its abutment array, its
row between kit fill cells, each damaged copy) runs once per session through
the batched path of `pair-audit drc` (kitrun.run_drc_many: the layouts share
library sheets, one kit run per group of cells; each layout gets its own
lyrdb in its own coordinates), shared by all xdist workers.
"""
import json
import math
import time
from pathlib import Path

import pytest

from conftest import run_once
from pair_audit import CELLS_DIR
from pair_audit.checks.fill import schematic_has_devices
from pair_audit.library.array import array_schematic, cell_width, kit_fill_gds, write_array
from pair_audit.library.cells import build_cell, cell_names
from pair_audit.results import drc_markers, lvs_result
from pair_audit.checks.drcsheet import usable_cpus
from pair_audit.library.damage import build_damaged, case_names, load_case
from pair_audit.kitrun import run_drc_many, run_lvs

CELLS = cell_names()
DEVICE_CELLS = [n for n in CELLS if schematic_has_devices(CELLS_DIR / n / f"{n}.cdl", n)]
CASES = Path(__file__).resolve().parent / "cases"
# frame recipes whose damage is a short across an abutting edge (ARRAY_LVS = True)
SHORT_RECIPES = sorted(p.stem for p in CASES.glob("frame_*.py") if "\nARRAY_LVS = True" in p.read_text())

# NW.b1: two separate NWells >= 1.8 um apart. The kit's fill cells carry NWell
# at their edges, so one of ours narrower than this between two kit fills fails
# NW.b1 whatever it draws (our fills have no NWell; FR.edge forbids it at the
# edge). The kit fills' NWell overhangs their boundary by 0.24 um on each side,
# so such cells stand in runs at least 1.8 + 2 x 0.24 um wide between kit fills.
NW_B1 = 1.8
KIT_FILL_NWELL_OVERHANG = 0.24


def _fill_row(name, g, folder):
    """DESIGN.md section 1: the kit's fill cells (stacked double height) abut
    our cells on both sides: cell | fill_1 | cell | fill_2 | cell, one copy each
    (so fills touch both the cell's left and right edges), plus the mirrored row."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(g))
    width, _ = cell_width(ly, ly.cell(name))
    f1 = kit_fill_gds("sg13g2_fill_1", folder / "fill_1_dh.gds")
    f2 = kit_fill_gds("sg13g2_fill_2", folder / "fill_2_dh.gds")
    run = max(1, math.ceil((NW_B1 + 2 * KIT_FILL_NWELL_OVERHANG) / width - 1e-9))
    order = [g, f1] + [g] * run + [f2, g]
    return write_array(order, folder / f"{name}_fill_array.gds", copies=1)


def _layouts(folder):
    """(key, builder) of every layout this file checks with the kit DRC."""
    out, built = [], {}
    for name in CELLS:
        def cell(name=name):
            if name not in built:
                built[name] = build_cell(name, folder / "cells")
            return built[name], name
        out.append((f"cell-{name}", cell))
        out.append((f"array-{name}", lambda cell=cell, name=name:
                    write_array([cell()[0]], folder / f"{name}_array.gds", copies=4)))
        out.append((f"fill-{name}", lambda cell=cell, name=name: _fill_row(name, cell()[0], folder)))
    for case in case_names():
        c = load_case(case)
        if "drc" in c.KIT_EXPECT:
            out.append((f"damaged-{case}", lambda case=case, c=c:
                        (build_damaged(case, folder / "damaged" / case)[1], c.CELL)))
    return out


def _produce_kit_drc(folder):
    folder.mkdir(parents=True, exist_ok=True)
    items, runs = [], {}
    for key, make in _layouts(folder):
        try:
            gds, top = make()
        except Exception as e:  # that layout's test fails with this line, the others run
            runs[key] = {"lyrdb": None, "error": f"build failed: {e}", "how": "", "time_s": 0}
            continue
        items.append((key, gds, top, folder / "drc" / key))
    # every CPU this process may use (sched_getaffinity), not one per xdist worker: every
    # test of this stage waits for this one batch, so its workers would leave CPUs idle
    jobs = usable_cpus()
    t0 = time.time()
    # the damaged copies are expected to have markers: no shared cells for them, so their
    # markers come in the first kit run (drcsheet.write_sheet)
    damaged = [it[0] for it in items if it[0].startswith("damaged-")]
    for key, r in run_drc_many(items, folder / "work", ["--no_density"], jobs=jobs,
                               expect_markers=damaged).items():
        runs[key] = {"lyrdb": str(r.lyrdb) if r.lyrdb else None, "error": r.error, "how": r.how,
                     "time_s": round(r.time_s, 1)}
    runs["_wall_s"] = round(time.time() - t0, 1)
    (folder / "runs.json").write_text(json.dumps(runs, indent=1))


@pytest.fixture(scope="session")
def kit_drc(tmp_path_factory, worker_id):
    """key -> {rule: marker count} of the session's one batched kit DRC."""
    out = run_once(tmp_path_factory, worker_id, "kit_drc_batch", _produce_kit_drc)
    runs = json.loads((out / "runs.json").read_text())

    def get(key):
        r = runs[key]
        assert r["lyrdb"], f"{key}: kit DRC wrote no lyrdb: {r['error']}"
        print(f"DRC {key}: {r['how']}, {r['time_s']} s (all layouts: {runs['_wall_s']} s wall)")
        return drc_markers(r["lyrdb"])
    return get


def _lvs(gds, top, cdl, run_dir, flags=()):
    t0 = time.time()
    proc, lvsdb = run_lvs(gds, top, cdl, run_dir, flags=flags)
    dt = time.time() - t0
    log = proc.stdout + proc.stderr + "".join(p.read_text(errors="replace") for p in Path(run_dir).glob("*.log"))
    print(f"LVS {top}: {dt:.1f} s")
    return lvs_result(lvsdb, log)


@pytest.mark.parametrize("name", CELLS)
def test_kit_drc_clean(name, kit_drc):
    markers = kit_drc(f"cell-{name}")
    assert markers == {}, f"{name}: kit DRC markers {markers}"


@pytest.mark.parametrize("name", CELLS)
def test_kit_drc_abutment_array(name, kit_drc):
    markers = kit_drc(f"array-{name}")
    assert markers == {}, f"{name} abutment array: kit DRC markers {markers}"


@pytest.mark.parametrize("name", CELLS)
def test_kit_drc_next_to_kit_fill_cells(name, kit_drc):
    """cell | fill_1 | cell | fill_2 | cell between the kit's fill cells (_fill_row)."""
    markers = kit_drc(f"fill-{name}")
    assert markers == {}, f"{name} next to kit fill cells: kit DRC markers {markers}"


@pytest.mark.parametrize("name", CELLS)
def test_kit_lvs_matches_hand_schematic(name, cell_gds, tmp_path):
    """The kit LVS against the hand schematic; a cell whose schematic has no devices
    (a fill cell) gets the check that fits it instead, as `pair-audit lvs` does: the
    kit deck purges circuits without devices (rfmos_model_mapping.lvs), so it cannot
    compare one; pair_audit.checks.fill checks rails, labels and ties by extraction."""
    from pair_audit.checks.fill import fill_section, schematic_has_devices
    cdl = CELLS_DIR / name / f"{name}.cdl"
    assert cdl.is_file(), f"{name}: no hand schematic {cdl}"
    if not schematic_has_devices(cdl, name):
        sec = fill_section(cell_gds(name), name, tmp_path / "fill")
        assert sec.resolved_status() == "clean", f"{name}: connectivity: {sec.error or sec.headline}"
        assert [f.rule for f in sec.findings] == ["FILL.rail", "FILL.net", "FILL.tie"]
        return
    ok, details = _lvs(cell_gds(name), name, cdl, tmp_path / "lvs")
    assert ok, f"{name}: LVS does not match:\n" + "\n".join(details)


@pytest.mark.parametrize("case", case_names())
def test_damaged_copy_is_caught(case, tmp_path, kit_drc):
    c = load_case(case)
    if "drc" in c.KIT_EXPECT:
        markers = kit_drc(f"damaged-{case}")
        for rule in c.KIT_EXPECT["drc"]:
            assert markers.get(rule, 0) > 0, f"{case}: kit DRC did not flag {rule} (markers {markers})"
    if "lvs" in c.KIT_EXPECT:
        _, gds = build_damaged(case, tmp_path / "gds")
        cdl = CELLS_DIR / c.CELL / f"{c.CELL}.cdl"
        ok, details = _lvs(gds, c.CELL, cdl, tmp_path / "lvs")
        assert c.KIT_EXPECT["lvs"] == "mismatch"
        assert not ok, f"{case}: LVS matched a damaged layout:\n" + "\n".join(details)
        # the verdict comes from the cross-reference, not from the exit code
        assert any("NoMatch" in d or "Mismatch" in d for d in details), details


def _array_lvs(gds, name, folder):
    """Kit LVS of the cell's abutment array (write_array, copies=4: R0|MY, MY|R0 and R0|R0
    side by side, rows above and below sharing VSS) against array_schematic. The array's
    top has no ports of its own (the extracted ones are the cells' labels, uniquified), so
    top port names are not compared (--ignore_top_ports_mismatch); nets and devices are."""
    arr, top = write_array([gds], folder / f"{name}_array.gds", copies=4, name=f"{name}_array")
    cdl = array_schematic(arr, top, folder / f"{name}_array.cdl")
    return _lvs(arr, top, cdl, folder / "lvs", flags=["--ignore_top_ports_mismatch"])


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_kit_lvs_abutment_array(name, cell_gds, tmp_path):
    ok, details = _array_lvs(cell_gds(name), name, tmp_path)
    assert ok, f"{name} abutment array: LVS against one schematic per instance does not match:\n" + "\n".join(details)


@pytest.mark.parametrize("recipe", SHORT_RECIPES)
def test_array_lvs_sees_edge_short(recipe, cell_gds, tmp_path):
    """A frame recipe's shape carried onto the side boundary (tests/cases/frame_edge_m2: the
    issue-29 EDEG stub): the array's kit DRC stays clean, its LVS must not match."""
    import importlib.util
    import sys
    import klayout.db as kdb
    sys.path.insert(0, str(CASES))
    spec = importlib.util.spec_from_file_location(recipe, CASES / f"{recipe}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    ly = kdb.Layout()
    ly.read(str(cell_gds(mod.CELL)))
    mod.damage(ly, ly.cell(mod.CELL))
    gds = tmp_path / f"{mod.CELL}.gds"
    ly.write(str(gds))
    ok, details = _array_lvs(gds, mod.CELL, tmp_path)
    assert not ok, f"{recipe}: the abutment array's LVS matched a short across an edge:\n" + "\n".join(details)
    assert any("NoMatch" in d or "Mismatch" in d for d in details), details


# ------------------------------------------------------------ resistors as drawn
# The kit LVS merges resistors drawn as pieces in series (l summed) before it
# compares, and so does it with the schematic's: a hand schematic that lumps the
# pieces into one resistor matches, but each drawn piece has its own heads (issue
# 24: the bias cell 9-29 % off; cmos2cml_1's RD +5.8 %). Each resistor the kit LVS
# matched is compared on the kit's models: the drawn pieces in series (the lvsdb's
# combined devices, pair_audit.checks.cml.ckt_from_lvsdb's Dev.pieces, each piece
# l / pieces) against the schematic elements the kit merged into it, at res_typ,
# 25 C, 0.1 V across each. A piece's resistance is its sheet part (linear in l)
# plus its heads, so the drawn string does not depend on how l splits between the
# pieces, only on their number (measured with _string_ohms: rppd w 0.5, 3 + 5 um and
# 4 + 4 um both 4341.66 ohm; rsil and rhigh alike).
R_TOL = 0.01                 # drawn / schematic - 1, either way


def _series_string(ckt, start):
    """The schematic elements the kit's combiner (custom_combiner.lvs) merges with
    `start` in series: across every net that is no pin and carries exactly two
    terminals, both ends of resistors of start's model, w, m and substrate net."""
    from pair_audit.checks.cml import _param
    terms = {}
    for d in ckt.devs:
        for t, n in d.nets.items():
            terms.setdefault(n, []).append((d, t))

    def same(d):
        return d.is_res and d.model.lower() == start.model.lower() and d.nets.get("S") == start.nets.get("S") \
            and all(_param(d, k) == _param(start, k) for k in ("w", "m", "b", "ps"))
    chain, todo = [start], [start]
    while todo:
        d = todo.pop()
        for n in d.ends():
            on = terms.get(n, [])
            if n in ckt.pins or len(on) != 2 or not all(t in ("A", "B") and same(o) for o, t in on):
                continue
            for o, _ in on:
                if o not in chain:
                    chain.append(o)
                    todo.append(o)
    return chain


def _string_ohms(strings, work):
    """[ohm] of resistor strings [(model, w um, [l um per piece], m)] on the kit's
    models (res_typ, 25 C), 0.1 V across each."""
    import os
    import re
    import subprocess
    from pair_audit.kit import pdk_root
    from pair_audit.library.sim import write_spiceinit
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)
    lines = ["* resistor strings: drawn pieces vs schematic (tests/test_cell_drc_lvs.py)",
             ".lib cornerRES.lib res_typ", ".temp 25"]
    ctl = [".control", "op"]
    for k, (model, w, ls, m) in enumerate(strings):
        nodes = [f"s{k}_{j}" for j in range(len(ls))] + ["0"]
        lines.append(f"V{k} s{k}_0 0 0.1")
        lines += [f"XR{k}_{j} {nodes[j]} {nodes[j + 1]} 0 {model} w={w:g}u l={length:.6g}u"
                  + (f" m={m:g}" if m != 1 else "") for j, length in enumerate(ls)]
        ctl += [f"let r{k} = -0.1 / i(v{k})", f"echo RSTRING {k} $&r{k}"]
    deck = work / "strings.cir"
    deck.write_text("\n".join(lines + ctl + ["quit", ".endc", ".end", ""]))
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, env=env,
                          timeout=300)
    got = {int(k): float(v) for k, v in re.findall(r"^RSTRING (\d+) ([-+\d.eE]+)\s*$", proc.stdout, re.M)}
    assert len(got) == len(strings), f"ngspice gave {len(got)} of {len(strings)} strings: see {deck}"
    return [got[k] for k in range(len(strings))]


def _resistors_as_drawn(gds, name, cdl, work):
    """One row per resistor of the kit LVS's layout netlist: its schematic name,
    the schematic elements merged into it, the drawn piece count, and both
    resistances (ohm)."""
    from pair_audit.checks.cml import _param, ckt_from_cdl, ckt_from_lvsdb
    from pair_audit.checks.lvs import kit_lvs
    _, db, verdict, tail = kit_lvs(gds, name, cdl, work / "lvs")
    assert verdict == "match" and db, f"{name}: the kit LVS does not match ({verdict}, {tail}): no resistor pairing"
    lay, _ = ckt_from_lvsdb(db, name, cdl)
    sch = ckt_from_cdl(cdl, name)
    by_name = {d.name.upper(): d for d in sch.devs}
    rows, strings = [], []
    for d in lay.devs:
        if not d.is_res or d.model.lower() == "r":
            continue
        start = by_name.get(d.name.upper())
        assert start is not None, f"{name}: layout resistor {d.label()} has no schematic element {d.name}"
        chain = _series_string(sch, start)
        w, length, m = _param(d, "w"), _param(d, "l"), _param(d, "m") or 1
        strings.append((d.model.lower(), w, [length / d.pieces] * d.pieces, m))
        strings.append((start.model.lower(), _param(start, "w"), [_param(e, "l") for e in chain],
                        _param(start, "m") or 1))
        rows.append({"name": d.name, "schematic": [e.name for e in chain], "pieces": d.pieces,
                     "l": length, "l_schematic": sum(_param(e, "l") for e in chain)})
    ohms = _string_ohms(strings, work / "r")
    for k, r in enumerate(rows):
        r["drawn_ohm"], r["schematic_ohm"] = ohms[2 * k], ohms[2 * k + 1]
    return rows


def _off(rows):
    return [r for r in rows if abs(r["drawn_ohm"] / r["schematic_ohm"] - 1) > R_TOL]


def _fmt(r):
    return (f"{r['name']}: drawn {r['pieces']} piece(s), l {r['l']:g} um, {r['drawn_ohm']:.0f} ohm; schematic "
            f"{'+'.join(r['schematic'])}, l {r['l_schematic']:g} um, {r['schematic_ohm']:.0f} ohm "
            f"({(r['drawn_ohm'] / r['schematic_ohm'] - 1) * 100:+.1f} %)")


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_schematic_resistors_as_drawn(name, cell_gds, tmp_path):
    """Every resistor of the hand schematic is, on the kit's models, the resistor
    the layout draws (within R_TOL): a resistor drawn in pieces is written as its
    pieces, each with its heads."""
    rows = _resistors_as_drawn(cell_gds(name), name, CELLS_DIR / name / f"{name}.cdl", tmp_path)
    print("\n".join(_fmt(r) for r in rows))
    assert all(abs(r["l"] - r["l_schematic"]) < 1e-6 for r in rows), "kit LVS matched a different total length"
    bad = _off(rows)
    assert not bad, f"{name}: schematic resistors differ from the drawn ones:\n" + "\n".join(map(_fmt, bad))


def test_lumped_schematic_resistor_caught(cell_gds, tmp_path):
    """tests/cases/c2c_rd_lumped.cdl: cmos2cml_1's hand schematic with RD lumped
    again (one rppd l 14 where the layout draws four l 3.5). The kit LVS matches
    it; the comparison flags RD, and nothing else."""
    rows = _resistors_as_drawn(cell_gds("cmos2cml_1"), "cmos2cml_1", CASES / "c2c_rd_lumped.cdl", tmp_path)
    bad = _off(rows)
    assert [r["name"] for r in bad] == ["RD"], "\n".join(map(_fmt, rows))
    assert bad[0]["pieces"] == 4 and bad[0]["drawn_ohm"] > bad[0]["schematic_ohm"] * (1 + R_TOL), _fmt(bad[0])

"""Every cell of the library, built from source, through the kit's own DRC and LVS.

Parametrised over pair_audit.library.cells.cell_names(), so a new cells/<name>/ is
picked up without editing this file. Damaged copies (tests/cases/*.py with
CELL / EXPECT / damage) prove the checks can fail.

The abutment array of every cell with devices also goes through the kit LVS
against one hand schematic per instance (array.array_schematic): where two cells'
shapes touch across an edge their nets merge, which no spacing rule sees (issue 29);
the frame recipes marked ARRAY_LVS prove it fails on such a short.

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

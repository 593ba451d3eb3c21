"""Liberty files of the library (lib/liberty/pair_audit_{typ,slow}.lib).

- the committed files equal a fresh characterisation (ngspice on the extracted
  netlists): every line but the date, every number as printed (the regeneration
  is deterministic, also across --jobs); a copy with one number moved by 1.9 %
  (tests/cases/liberty_number_moved.py) is reported with its cell, pin and table;
- the benches guess the outputs' operating point and run ngspice single-threaded
  with KLU (what makes the regeneration fast and cml_ef_1's slow bench converge);
- OpenSTA reads both with no warning or error (and does warn on a broken copy);
- one arc per cell, re-simulated alone on its extracted netlist at 20 ps /
  5 fF from both edge histories (input starting low and high, the larger
  delay of each edge, as the tables hold), lies within 10 % of its table
  value; a copy with one delay table halved (tests/cases/liberty_delay_halved.py)
  is caught by that check.
"""
import importlib.util
import re
from pathlib import Path

import pytest

from pair_audit.library import liberty as L

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBS = {c: ROOT / "lib" / "liberty" / f"pair_audit_{c}.lib" for c in L.CORNER_NAMES}
CHAR_CELLS, FILL_CELLS = L.library_cells()
IFACE_CELLS = L.IL.interface_cells()


def _case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="session")
def extracted(cell_gds, tmp_path_factory):
    """ngspice subcircuit of a cell's extracted netlist, once per session (per worker)."""
    from pair_audit.library import sim as S
    cache = {}

    def get(name):
        if name not in cache:
            cell = S.Cell(name)
            work = tmp_path_factory.mktemp(f"libpex_{name}")
            text, _, _ = S.cell_netlist(cell, "extracted", work, cell_gds(name))
            cache[name] = text
        return cache[name]
    return get


@pytest.fixture(scope="session")
def regenerated(tmp_path_factory):
    """One full regeneration (both corners, every cell), shared by the session."""
    out = tmp_path_factory.mktemp("liberty")
    paths, _ = L.generate(out)
    return paths


def test_committed_files_exist_and_cover_the_library():
    for c, p in LIBS.items():
        assert p.is_file(), f"missing {p} (pair-audit liberty --update)"
        cells = set(L.lib_cells(p))
        assert cells == set(CHAR_CELLS) | set(FILL_CELLS) | set(L.bias_cells()) | set(IFACE_CELLS), \
            f"{p.name}: cells {sorted(cells)}"


def test_committed_equals_regenerated(regenerated):
    """Every line but the date, every number as printed (the regeneration is deterministic)."""
    bad = {}
    for c, p in LIBS.items():
        msgs = L.compare(p.read_text(), Path(regenerated[c]).read_text())
        if msgs:
            bad[p.name] = msgs
    assert not bad, "committed Liberty differs from the regenerated one (pair-audit liberty --update):\n" + \
        "\n".join(f"{n}: {m}" for n, msgs in bad.items() for m in msgs)


def test_moved_number_caught():
    """One committed number moved by +1.9 % (below the 2 % the former compare let through)
    is reported, with its place; the date line alone is no difference."""
    case = _case("liberty_number_moved")
    good = LIBS["typ"].read_text()
    bad, old, new = case.damage(good)
    assert old != new and bad != good
    msgs = L.compare(bad, good)
    assert len(msgs) == 1, msgs
    for word in (f"cell {case.CELL}", f"pin {case.PIN}", f"from {case.RELATED}", f"{case.TABLE} (delay_5x5) row {case.ROW}",
                 f"number {case.COL}: {new} vs {old}"):
        assert word in msgs[0], (word, msgs[0])
    assert L.compare(good, re.sub(r'date : "[^"]*"', 'date : "another day"', good)) == []


def test_bench_guesses_outputs_and_runs_single_threaded_klu(tmp_path):
    """Benches start the operating point from the model's output levels (an
    emitter follower's output left at 0 V made the slow-corner operating point
    of cml_ef_1's 25-copy bench fail) and run ngspice on one thread with KLU."""
    from pair_audit.library import sim as S
    cell = S.Cell("cml_ef_1")
    table = L.truth(cell, tmp_path / "model")
    text = "* no netlist needed to write the deck\n"
    deck, meta = L.comb_bench(cell, "slow", text, "A", {}, tmp_path / "b", table=table)
    cir = deck.read_text()
    nodeset = next(ln for ln in cir.splitlines() if ln.startswith(".nodeset"))
    hi, lo = L._levels(cell, "Z", cell.corner("slow")["vcc"])
    assert hi < cell.corner("slow")["vcc"] - 0.5      # one VBE below collector level
    for k in range(len(L.SLEWS) * len(L.LOADS)):        # A starts low, so Z starts low
        assert f"v(o{k}_z_p)={lo:.4g}" in nodeset and f"v(o{k}_z_n)={hi:.4g}" in nodeset, k
    init = (deck.parent / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in init and "option klu" in init


@pytest.mark.parametrize("corner", L.CORNER_NAMES)
def test_sta_reads_without_warnings(corner, tmp_path):
    ok, out = L.sta_read([LIBS[corner]], tmp_path)
    assert ok, out


def test_sta_reads_both_together(tmp_path):
    ok, out = L.sta_read(list(LIBS.values()), tmp_path)
    assert ok, out


def test_sta_warns_on_broken_copy(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(_case("liberty_bad_template").damage(LIBS["typ"].read_text()))
    ok, out = L.sta_read([bad], tmp_path)
    assert not ok, "sta read a Liberty file with an undefined template without complaint"


@pytest.mark.parametrize("corner", L.CORNER_NAMES)
@pytest.mark.parametrize("name", CHAR_CELLS)
def test_arc_resimulated_within_10pct(name, corner, extracted, tmp_path):
    r = L.check_arc(LIBS[corner], name, corner, work=tmp_path, text=extracted(name))
    assert r["ok"], r


def test_halved_delay_caught(extracted, tmp_path):
    case = _case("liberty_delay_halved")
    bad = tmp_path / "pair_audit_typ.lib"
    bad.write_text(case.damage(LIBS["typ"].read_text()))
    good = L.lib_table(LIBS["typ"], case.CELL, case.PIN, case.RELATED, case.TABLE)
    assert L.lib_table(bad, case.CELL, case.PIN, case.RELATED, case.TABLE)[2][2] == pytest.approx(good[2][2] / 2, abs=0.002)
    r = L.check_arc(bad, case.CELL, "typ", work=tmp_path, text=extracted(case.CELL))
    assert not r["ok"], f"halved delay table not caught: {r}"
    assert r["edges"]["rise"]["rel_err"] > 0.4


@pytest.fixture(scope="session")
def iface_extracted(cell_gds, tmp_path_factory):
    """ngspice subcircuit of an interface cell's extraction (kit LVS match, then kpex), once per session."""
    cache = {}

    def get(name):
        if name not in cache:
            work = tmp_path_factory.mktemp(f"ifpex_{name}")
            cache[name] = L.IL.netlist(L.IL.Iface(name), work, cell_gds(name))[0]
        return cache[name]
    return get


@pytest.mark.parametrize("corner", L.CORNER_NAMES)
@pytest.mark.parametrize("name", IFACE_CELLS)
def test_iface_arc_resimulated_within_10pct(name, corner, iface_extracted, tmp_path):
    """cmos2cml_1 A -> Z_P and cml2cmos_1 A_P -> Z at 20 ps / 5 fF, one copy, against the table."""
    r = L.IL.check_arc(LIBS[corner], name, corner, iface_extracted(name), tmp_path)
    assert r["ok"], r


def test_iface_cells_pg_pins_and_levels():
    """cml2cmos_1 holds VCC, VDD and VSS (Z related to VDD); cmos2cml_1, without a VDD port, VCC and
    VSS; every library states VDD at the kit's voltage of its corner; Z_N is the complement of Z_P."""
    kit_vdd = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
    for c, p in LIBS.items():
        text = p.read_text()
        assert f"voltage_map (VDD, {kit_vdd[c]:g});" in text, c
        lib = L.parse_groups(text)[3][0]
        cells = {g[1]: g for g in lib[3] if g[0] == "cell"}
        pg = {n: {x[1] for x in cells[n][3] if x[0] == "pg_pin"} for n in IFACE_CELLS}
        assert pg["cml2cmos_1"] == {"VCC", "VDD", "VSS"} and pg["cmos2cml_1"] == {"VCC", "VSS"}, pg
        pins = {n: {x[1]: x[2] for x in cells[n][3] if x[0] == "pin"} for n in IFACE_CELLS}
        assert pins["cml2cmos_1"]["Z"]["related_power_pin"] == "VDD"
        assert pins["cml2cmos_1"]["Z"]["function"] == "A_P"
        assert pins["cmos2cml_1"]["Z_P"]["function"] == "A" and pins["cmos2cml_1"]["Z_N"]["function"] == "!A"


def test_iface_halved_delay_caught(iface_extracted, tmp_path):
    case = _case("liberty_iface_delay_halved")
    bad = tmp_path / "pair_audit_typ.lib"
    bad.write_text(case.damage(LIBS["typ"].read_text()))
    r = L.IL.check_arc(bad, case.CELL, "typ", iface_extracted(case.CELL), tmp_path)
    assert not r["ok"], f"halved delay table not caught: {r}"
    assert r["edges"]["fall"]["rel_err"] > 0.4


def _eval_lib_function(expr, vals):
    """Evaluate a Liberty function (! * + ^ and parentheses) for pin values {pin: 0/1}."""
    import re as _re
    py = _re.sub(r"\b([A-Za-z]\w*)\b", lambda m: str(vals[m.group(1)]), expr)
    py = py.replace("!", " 1 - ").replace("*", " & ").replace("+", " | ")   # unary minus binds tightest, as !
    return eval(py) & 1  # noqa: S307 (a Liberty function of our own file: digits and operators only)


def function_problems(lib_path, name, work):
    """Where the Liberty functions of a combinational cell differ from its
    Verilog model (iverilog), or use a _N input pin."""
    cell = L.S.Cell(name)
    ins, tt = L.truth(cell, work)
    root = L.parse_groups(Path(lib_path).read_text())
    cg = next(g for g in root[3][0][3] if g[0] == "cell" and g[1] == name)
    funcs = {p[1]: p[2]["function"] for p in cg[3] if p[0] == "pin" and "function" in p[2]}
    out = []
    for o in cell.outputs:
        for pol in ("P", "N"):
            f = funcs.get(f"{o}_{pol}")
            if f is None:
                out.append(f"{name} {o}_{pol}: no function")
                continue
            if re.search(r"\b\w+_N\b", f):
                out.append(f"{name} {o}_{pol}: function {f!r} uses a _N pin")
            for combo, outs in tt.items():
                vals = {f"{i}_P": b for i, b in zip(ins, combo)}
                want = outs[o] if pol == "P" else 1 - outs[o]
                if _eval_lib_function(f, vals) != want:
                    out.append(f"{name} {o}_{pol} = {f!r} at {vals}: model {want}")
    return out


@pytest.mark.parametrize("name", [n for n in CHAR_CELLS if not L.S.Cell(n).clocks])
def test_liberty_function_equals_verilog_model(name, tmp_path):
    """The committed Liberty function of every output pin, over every input
    setting, equals the Verilog model: Z_N the complement of Z_P and written in
    the _P inputs only (one logical signal per pair)."""
    problems = function_problems(LIBS["typ"], name, tmp_path)
    assert not problems, "\n".join(problems[:10])


def test_swapped_mux_function_caught(tmp_path):
    case = _case("liberty_mux_function_swapped")
    bad = tmp_path / "bad.lib"
    bad.write_text(case.damage(LIBS["typ"].read_text()))
    problems = function_problems(bad, case.CELL, tmp_path / "model")
    assert problems, "a multiplexer whose Liberty function selects the wrong input passed"


def test_update_one_cell_splices_only_its_group():
    """`pair-audit liberty --cell C --update` replaces C's cell group in the committed
    file and leaves every other byte; a cell the file lacks is added after the last."""
    text = LIBS["typ"].read_text()
    groups = L._cell_groups(text)
    assert set(groups) == set(L.lib_cells(LIBS["typ"]))
    a, b = groups["cml_buf_1"]
    fresh_buf = text[a:b].replace("area :", "/* fresh */ area :", 1)
    assert fresh_buf != text[a:b]
    fresh = "library (x) {\n" + fresh_buf + text[slice(*groups["cml_ef_1"])].replace("cml_ef_1", "cml_new_1") + "}\n"
    out = L.splice_cells(text, fresh, ["cml_buf_1"])
    assert out == text[:a] + fresh_buf + text[b:]
    out2 = L.splice_cells(text, fresh, ["cml_new_1"])
    last = max(e for _, e in groups.values())
    assert out2[:last] == text[:last] and out2[last:].startswith(text[slice(*groups["cml_ef_1"])].replace("cml_ef_1", "cml_new_1"))
    assert L.splice_cells(text, text, ["cml_dff_1"]) == text
    with pytest.raises(L.InputError):
        L.splice_cells(text, fresh, ["cml_xor2_1"])

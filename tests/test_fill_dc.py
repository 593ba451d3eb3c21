"""DC test of the cells with no logic (the double-height fill cells).

A fill cell has nothing to simulate, and the kit LVS cannot compare it (the kit
deck purges circuits without devices, so its extracted netlist is empty). Its
stated DC test (cells/cml_fill_*/spec.yaml) is checked here on the real
geometry, built from source, by KLayout netlist extraction (klayout.db
LayoutToNetlist over Activ&pSD, Cont, Metal1, Via1, Metal2, Via2, Metal3 and the
pins' .text labels):

  1. rails continuous: in an abutment array (every fill cell, R0 and mirrored,
     two rows sharing the middle VSS rail, with cml_buf_1 / cml_ef_1 between
     them when they exist), each VSS Metal1 rail band and each VCC Metal3 rail
     band is covered without a gap from the row's left end to its right end,
     and each rail is one net end to end;
  2. every VSS rail is one net (through its ties and the substrate), carries
     the VSS label and no other power label; every VCC rail carries VCC only;
     VCC and VSS are different nets;
  3. ties connected to VSS: every contact on p+ active (Activ and pSD) lies on
     the VSS net, every p+ active shape is contacted, and each fill instance
     has at least one tie contact per site on each of its two VSS edges.

Damaged copies (tests/cases/fill_dc_*.py: CELL, FILL_DC_EXPECT, damage()) must
be flagged with the expected finding.
"""
import importlib.util
import tempfile
from pathlib import Path

import pytest

if tempfile.tempdir is None or not tempfile.tempdir.startswith(tempfile.gettempdir() + "/pa-pcell-"):
    tempfile.tempdir = tempfile.mkdtemp(prefix="pa-pcell-")

import klayout.db as kdb  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _fill_cells():
    import yaml
    out = []
    for p in sorted((ROOT / "cells").glob("*/layout.py")):
        spec = p.parent / "spec.yaml"
        if spec.is_file() and (yaml.safe_load(spec.read_text()) or {}).get("kind") == "fill":
            out.append(p.parent.name)
    return out


FILLS = _fill_cells()
LOGIC_NEIGHBOURS = [n for n in ("cml_buf_1", "cml_ef_1") if (ROOT / "cells" / n / "layout.py").is_file()]

L = {"activ": (1, 0), "psd": (14, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
     "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "m1t": (8, 25), "m2t": (10, 25),
     "m3t": (30, 25), "bnd": (189, 4)}


def _frame():
    from pair_audit.draw import frame
    return frame()


def fill_dc_findings(gds, topcell, fill_names):
    """Findings (list of strings; empty = pass) of the DC test on an array GDS.
    fill_names: the cells whose instances must carry their own ties."""
    fr = _frame()
    H = fr["cell_height"]
    site = fr["site_width"]
    rail_w = fr["vss_rail"]["width"]
    vcc_w = fr["vcc_rail"]["width"]
    vcc_y = fr["vcc_rail"]["centre_y"]
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    # instances of the fill cells (for the per-instance tie count), then flatten
    # so that every net probed below lives in the one top circuit
    names = set(fill_names)
    fill_insts = [(ly.cell(i.cell_index).name, i.bbox()) for i in top.each_inst()
                  if ly.cell(i.cell_index).name in names]
    top.flatten(-1, True)
    dbu = ly.dbu
    idx = {k: ly.find_layer(*v) for k, v in L.items()}

    def region(k):
        if idx[k] is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(idx[k])).merged()

    findings = []
    bbox = region("bnd").bbox()
    x0, x1 = bbox.left, bbox.right
    ymax = bbox.top
    nrows = round(ymax * dbu / H)
    vss_ys = [k * H for k in range(nrows + 1)]
    vcc_ys = [k * H + (vcc_y if k % 2 == 0 else H - vcc_y) for k in range(nrows)]

    def band(y, w):
        return kdb.Region(kdb.Box(x0, round((y - w / 2) / dbu), x1, round((y + w / 2) / dbu)))

    m1, m3 = region("m1"), region("m3")
    # 1. geometric continuity of every rail band
    for y in vss_ys:
        gap = band(y, rail_w) - m1
        if not gap.is_empty():
            findings.append(f"VSS rail at y={y:.2f}: Metal1 gap at {gap.bbox().to_dtype(dbu)}")
    for y in vcc_ys:
        gap = band(y, vcc_w) - m3
        if not gap.is_empty():
            findings.append(f"VCC rail at y={y:.2f}: Metal3 gap at {gap.bbox().to_dtype(dbu)}")

    # netlist extraction
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for k in ("activ", "psd", "cont", "m1", "v1", "m2", "v2", "m3"):
        lay[k] = l2n.make_layer(idx[k], k) if idx[k] is not None else l2n.make_layer(k)
    ptap = lay["activ"] & lay["psd"]
    l2n.register(ptap, "ptap")
    chain = [ptap, lay["cont"], lay["m1"], lay["v1"], lay["m2"], lay["v2"], lay["m3"]]
    for a in chain:
        l2n.connect(a)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    # p+ taps reach the p substrate, one global node (as the kit LVS connects
    # ptap -> pwell -> substrate): rails are joined through their ties
    l2n.connect_global(ptap, "SUBSTRATE")
    l2n.extract_netlist()

    def net_at(layer, x, y):
        return l2n.probe_net(lay[layer], kdb.DPoint(x, y))

    # labels (the pins' .text purpose) per net: probe the metal under each text
    net_labels = {}
    for t, m in (("m1t", "m1"), ("m2t", "m2"), ("m3t", "m3")):
        if idx[t] is None:
            continue
        for sh in top.shapes(idx[t]).each():
            if sh.is_text():
                p = sh.text_dpos
                n = net_at(m, p.x, p.y)
                if n is not None:
                    net_labels.setdefault(n.cluster_id, set()).add(sh.text_string)

    def labels(net):
        return set() if net is None else net_labels.get(net.cluster_id, set())

    eps = 0.05
    xl, xr = x0 * dbu + eps, x1 * dbu - eps
    vss_nets = []
    for y in vss_ys:
        a, b = net_at("m1", xl, y), net_at("m1", xr, y)
        if a is None or b is None or a.cluster_id != b.cluster_id:
            findings.append(f"VSS rail at y={y:.2f}: left and right ends are not one net")
        vss_nets.append(a)
        lab = labels(a)
        if "VSS" not in lab:
            findings.append(f"VSS rail at y={y:.2f}: no VSS label on its net (labels {sorted(lab)})")
        if lab - {"VSS"}:
            findings.append(f"VSS rail at y={y:.2f}: net also carries {sorted(lab - {'VSS'})}")
    ids = {n.cluster_id for n in vss_nets if n is not None}
    if len(ids) > 1:
        findings.append(f"the {len(vss_ys)} VSS rails are {len(ids)} separate nets")
    for y in vcc_ys:
        a, b = net_at("m3", xl, y), net_at("m3", xr, y)
        if a is None or b is None or a.cluster_id != b.cluster_id:
            findings.append(f"VCC rail at y={y:.2f}: left and right ends are not one net")
        lab = labels(a)
        if "VCC" not in lab:
            findings.append(f"VCC rail at y={y:.2f}: no VCC label on its net (labels {sorted(lab)})")
        if lab - {"VCC"}:
            findings.append(f"VCC rail at y={y:.2f}: net also carries {sorted(lab - {'VCC'})} (short)")
        if a is not None and a.cluster_id in ids:
            findings.append(f"VCC rail at y={y:.2f} is on the VSS net")

    # 3. ties
    vss_id = next(iter(ids)) if len(ids) == 1 else None
    ptap_r = (region("activ") & region("psd")).merged()
    conts = kdb.Region(top.begin_shapes_rec(idx["cont"]))
    tie_conts = conts.inside(ptap_r)
    for c in tie_conts.each():
        p = c.bbox().center().to_dtype(dbu)
        n = net_at("cont", p.x, p.y)
        if n is None or n.cluster_id != vss_id:
            findings.append(f"tie contact at ({p.x:.3f}, {p.y:.3f}) is not on the VSS net")
    for pa in ptap_r.each():
        if kdb.Region(pa).interacting(tie_conts).is_empty():
            findings.append(f"p+ active without a contact at {pa.bbox().to_dtype(dbu)}")
    # each fill instance: >= one tie contact per site on each VSS edge
    for cname, ib in fill_insts:
        nsites = round(ib.width() * dbu / site)
        for yb in (ib.bottom, ib.top):
            edge = kdb.Region(kdb.Box(ib.left, yb - round(rail_w / 2 / dbu), ib.right, yb + round(rail_w / 2 / dbu)))
            n = tie_conts.interacting(edge).count()
            if n < nsites:
                findings.append(f"{cname} at x={ib.left * dbu:.2f}: {n} tie contact(s) on the VSS edge at "
                                f"y={yb * dbu:.2f}, expected >= {nsites} (one per site)")
    return findings


def _array(gds_files, out):
    from pair_audit.array import write_array
    return write_array([str(g) for g in gds_files], out, copies=2)


@pytest.mark.skipif(not FILLS, reason="no fill cells (spec.yaml kind: fill)")
@pytest.mark.parametrize("name", FILLS)
def test_fill_spec_states_dc_test(name):
    import yaml
    spec = yaml.safe_load((ROOT / "cells" / name / "spec.yaml").read_text())
    assert spec["kind"] == "fill"
    assert spec.get("dc_test"), f"{name}: spec.yaml states no dc_test"
    assert "logic" not in spec and "sim" not in spec, f"{name}: a fill cell has no logic to simulate"


@pytest.mark.skipif(not FILLS, reason="no fill cells (spec.yaml kind: fill)")
@pytest.mark.parametrize("name", FILLS)
def test_fill_alone_dc(name, cell_gds, tmp_path):
    gds, top = _array([cell_gds(name)], tmp_path / f"{name}_arr.gds")
    f = fill_dc_findings(gds, top, [name])
    assert f == [], f"{name}: DC test findings:\n" + "\n".join(f)


@pytest.mark.skipif(not FILLS, reason="no fill cells (spec.yaml kind: fill)")
def test_fills_between_logic_cells_dc(cell_gds, tmp_path):
    """All fills and the logic cells in one abutted row pair: the rails run
    through from end to end; the fills' ties are on VSS."""
    seq = []
    for i, f in enumerate(FILLS):
        if LOGIC_NEIGHBOURS:
            seq.append(cell_gds(LOGIC_NEIGHBOURS[i % len(LOGIC_NEIGHBOURS)]))
        seq.append(cell_gds(f))
    if LOGIC_NEIGHBOURS:
        seq.append(cell_gds(LOGIC_NEIGHBOURS[0]))
    gds, top = _array(seq, tmp_path / "mixed.gds")
    f = fill_dc_findings(gds, top, FILLS)
    assert f == [], "DC test findings:\n" + "\n".join(f)


DAMAGE = sorted(CASES.glob("fill_dc_*.py"))


@pytest.mark.parametrize("case", DAMAGE, ids=[p.stem for p in DAMAGE])
def test_damaged_fill_is_caught(case, tmp_path):
    from pair_audit.cells import load_generator, new_layout
    spec = importlib.util.spec_from_file_location(case.stem, case)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    ly = new_layout()
    cell = load_generator(mod.CELL).build(ly)
    mod.damage(ly, cell)
    g = tmp_path / f"{mod.CELL}.gds"
    ly.write(str(g))
    gds, top = _array([g], tmp_path / "arr.gds")
    f = fill_dc_findings(gds, top, [mod.CELL])
    assert f, f"{case.stem}: damaged fill passed the DC test"
    assert any(mod.FILL_DC_EXPECT in x for x in f), f"{case.stem}: expected '{mod.FILL_DC_EXPECT}' in:\n" + "\n".join(f)

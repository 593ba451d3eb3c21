"""The blocks' stated constraints (flow/constraints.yaml, issue 30) against the flow,
without running it (OpenSTA reads each SDC; a few seconds in all):

- every block of flow/ (block.BLOCKS) has its spec and every flow/*.sdc is a block's;
- each SDC as OpenSTA reads it equals the SDC built from the spec (write_sdc of both:
  clocks and periods, input transitions, I/O delays, loads, limits, derates,
  exceptions; a constraint on either side alone fails);
- the Liberty files and the RC source of each STA corner, as the flow sets them up
  (block.py, flow/pnr.tcl, sta.tcl, drv.tcl), are the spec's;
- the committed Liberty files' limits (max_capacitance, max_transition) are the spec's.

Damaged copies (tests/cases/blockspec_*.py: an SDC, a flow script or a Liberty file
changed) must be caught. The committed reports against a flow run: tests/test_block.py,
test_prbs.py, test_mixed_block.py (tests/cases/blockreport_*.py)."""
import pytest

from pair_audit import ROOT
from pair_audit.library import block, blockspec
from conftest import load_recipe

CASES = ROOT / "tests" / "cases"
DAMAGE = sorted(p for p in CASES.glob("blockspec_*.py"))
BLOCKS = sorted(block.BLOCKS)


def test_every_block_has_a_spec():
    spec = blockspec.load()
    assert set(spec["blocks"]) == set(block.BLOCKS)
    sdcs = {(ROOT / b["sdc"]).resolve() for b in spec["blocks"].values()}
    assert sdcs == {p.resolve() for p in block.FLOW_DIR.glob("*.sdc")}, "an SDC of flow/ that no block states"


@pytest.mark.parametrize("name", BLOCKS)
def test_sdc_is_the_spec(name, tmp_path):
    diffs = blockspec.check_sdc(name, out_dir=tmp_path)
    assert not diffs, "\n".join(diffs)


@pytest.mark.parametrize("name", BLOCKS)
def test_corners_are_the_spec(name):
    diffs = blockspec.check_corners(name)
    assert not diffs, "\n".join(diffs)


def test_spec_states_the_rc_of_each_corner():
    """Every block states both STA corners with an RC source or none, and the RC
    sources it names exist: the rules file under $FLOW_HOME."""
    spec = blockspec.load()
    for name, b in spec["blocks"].items():
        assert set(b["corners"]) == {"typ", "slow"}, name
        for c, d in b["corners"].items():
            assert "rc" in d, (name, c)
    for k, rc in spec["rc"].items():
        assert (block.flow_home() / rc["rules"]).is_file(), (k, rc["rules"])


def test_liberty_limits_are_the_spec():
    diffs = blockspec.check_liberty_limits()
    assert not diffs, "\n".join(diffs)


def test_spec_sdc_differs_from_a_changed_spec(tmp_path):
    """The compare sees the spec side too: the block's spec with its period changed
    no longer matches flow/block.sdc."""
    spec = blockspec.load()
    spec["blocks"]["block"]["clocks"]["ck"]["period"] = 151.0
    diffs = blockspec.check_sdc("block", spec=spec, out_dir=tmp_path)
    assert any("-period 151 " in d for d in diffs), diffs


@pytest.mark.parametrize("case", DAMAGE, ids=[p.stem for p in DAMAGE])
def test_damaged_copy_caught(case, tmp_path):
    mod = load_recipe(case)
    if mod.FILE.endswith(".lib"):
        corner = "slow" if "slow" in mod.FILE else "typ"
        src = ROOT / "lib" / "liberty" / mod.FILE
        bad = tmp_path / mod.FILE
        bad.write_text(mod.damage(src.read_text()))
        files = {c: block.liberty_files()[i] for i, c in enumerate(("typ", "slow"))}
        files[corner] = bad
        diffs = blockspec.check_liberty_limits(files=files)
    elif mod.FILE.endswith(".sdc"):
        bad = tmp_path / mod.FILE
        bad.write_text(mod.damage((block.FLOW_DIR / mod.FILE).read_text()))
        diffs = blockspec.check_sdc(mod.BLOCK, sdc=bad, out_dir=tmp_path / "sta")
    else:
        diffs = blockspec.check_corners(mod.BLOCK, tcl={mod.FILE: mod.damage((block.FLOW_DIR / mod.FILE).read_text())})
    assert diffs, f"{case.stem}: not caught"
    assert any(mod.EXPECT in d for d in diffs), f"{case.stem}: caught, but not as {mod.EXPECT!r}: {diffs}"

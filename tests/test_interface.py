"""The interface cells (kit CMOS levels on one side): DC truth at every model
corner x temperature x VCC of the CML.em grid and at VDD's minimum and maximum,
VB from the bias cell (pair_audit.interface). cmos2cml_1 on the kit LVS's
extraction of its layout, with its damaged copy (tests/cases/c2c_mn_drain_open.py)
flagged; cml2cmos_1 on its hand schematic and on the extraction of its layout,
with its damaged copy (tests/cases/c2m_g_open.py) flagged."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from pair_audit import interface as I  # noqa: E402


def _summary(rows):
    return {a: (min(r["value"] for r in rows if r["state"] == a), max(r["value"] for r in rows if r["state"] == a))
            for a in (0, 1)}


def test_cmos2cml_extracted_truth(cell_gds, tmp_path):
    rows, bad, verdict = I.dc_truth("cmos2cml_1", cell_gds("cmos2cml_1"), tmp_path)
    assert verdict == "match"
    assert len(rows) == 108 and not bad, bad[:5]
    s = _summary(rows)
    assert s[1][0] >= 0.25 and s[0][1] <= -0.25 and s[1][1] <= 0.4, s


def test_cmos2cml_damaged_copy_flagged(tmp_path):
    from pair_audit.damage import build_damaged
    _, gds = build_damaged("c2c_mn_drain_open", tmp_path / "gds")
    rows, bad, verdict = I.dc_truth("cmos2cml_1", gds, tmp_path / "run")
    assert verdict == "mismatch"
    assert bad and all(r["state"] == 1 for r in bad if r["state"] is not None), bad[:5]


def test_cml2cmos_schematic_truth(tmp_path):
    rows, bad, _ = I.dc_truth("cml2cmos_1", None, tmp_path)
    assert len(rows) == 108 and not bad, bad[:5]
    for r in rows:
        assert (r["value"] >= 0.9 * r["vdd"]) if r["state"] else (r["value"] <= 0.1 * r["vdd"])


def test_cml2cmos_extracted_truth(cell_gds, tmp_path):
    rows, bad, verdict = I.dc_truth("cml2cmos_1", cell_gds("cml2cmos_1"), tmp_path)
    assert verdict == "match"
    assert len(rows) == 108 and not bad, bad[:5]
    for r in rows:
        assert (r["value"] >= 0.9 * r["vdd"]) if r["state"] else (r["value"] <= 0.1 * r["vdd"])


def test_cml2cmos_damaged_copy_flagged(tmp_path):
    from pair_audit.damage import build_damaged
    _, gds = build_damaged("c2m_g_open", tmp_path / "gds")
    rows, bad, verdict = I.dc_truth("cml2cmos_1", gds, tmp_path / "run")
    assert verdict == "mismatch"
    assert bad and all(r["state"] == 0 for r in bad if r["state"] is not None), bad[:5]

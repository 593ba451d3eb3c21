"""pair-audit bias: the bias cell cml_bias_1 holds every tail at 0.5 mA +-10 %
over the model corners x temperatures x supplies of its spec, feeding its rated
load (16 x cml_buf_1, hand schematics, ngspice); its damaged copy
(tests/cases/bias_rb_short.cdl) is flagged; bad input is one line, exit 2."""
import json
import subprocess
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "pair_audit.cli", "bias", *args], capture_output=True,
                          text=True, cwd=ROOT, timeout=900)


def test_bias_cell_holds_the_tails():
    spec = yaml.safe_load((ROOT / "cells" / "cml_bias_1" / "spec.yaml").read_text())
    p = run_cli("--json")
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    res = json.loads(p.stdout)
    g = spec["grid"]
    assert len(res["rows"]) == len(g["models"]) * len(g["temps"]) * len(g["vcc"])
    assert {r["vcc"] for r in res["rows"]} == {float(v) for v in g["vcc"]}
    tol = spec["tail_tolerance"]
    for r in res["rows"]:
        assert abs(r["itail"] / spec["tail_current"] - 1) <= tol, r
        assert 1.2 < r["vb"] < 2.0, r          # a real base voltage, not a rail


def test_damaged_bias_cell_flagged():
    p = run_cli("--schematic", str(CASES / "bias_rb_short.cdl"))
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr[-2000:]
    last = p.stdout.strip().splitlines()[-1]
    assert "limit +-10 %" in last and "+" in last


def test_bias_bad_input():
    p = run_cli("--schematic", str(CASES / "missing.cdl"))
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "schematic not found" in p.stderr

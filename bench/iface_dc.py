"""The interface cells' measured figures (cells/cmos2cml_1/spec.yaml and
cells/cml2cmos_1/spec.yaml: measured_schematic, measured_extracted's z,
measured_transient), by the code the tests run (pair_audit.library.interface):

  DC: interface.dc_truth over the CML.em grid (hbt/res typ/wcs/bcs x -40/25/125 C x
      3.0/3.3/3.6 V) x VDD min/max x input low/high, VB from the bias cell's
      schematic (written as drawn) on the same VCC, with probes on the cell's nets;
      on the hand schematic and on the kit LVS's extraction of the built cell
      (series resistor pieces as drawn);
  transient: interface.transient on the extraction at typ, slow and fast.

Prints each figure as the spec writes it (min .. max over the grid).

  .venv/bin/python bench/iface_dc.py [--cell cmos2cml_1] [--no-transient]

The cells come from build/cells (make cells).
"""
import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pair_audit.library import interface as I      # noqa: E402

# probes per cell: {name: ngspice expression}; the cell's nets are v(xdut.<net>), its pins v(<pin>)
PROBES = {
    "cmos2cml_1": {"x_minus_vr": "v(xdut.x)-v(xdut.vr)", "vce_q1": "v(z_p)-v(xdut.tail)",
                   "vce_q2": "v(z_n)-v(xdut.tail)", "vce_tail": "v(xdut.tc)-v(xdut.edeg)",
                   "vr_below_vcc": "v(vcc)-v(xdut.vr)", "x_below_vcc": "v(vcc)-v(xdut.x)"},
    "cml2cmos_1": {"n": "v(xdut.n)", "vce_q1": "v(xdut.cq)-v(xdut.tail)", "vce_q2": "v(xdut.g)-v(xdut.tail)",
                   "vce_tail": "v(xdut.tail)-v(xdut.edeg)", "vsg_mp0": "v(vcc)-v(xdut.cq)",
                   "vsg_mp1": "v(vcc)-v(xdut.g)"},
}


def span(vals, fmt="{:.3f}"):
    return f"{fmt.format(min(vals))} .. {fmt.format(max(vals))}"


def figures(cell, rows):
    """The spec's measured lines of one DC run."""
    lo = [r for r in rows if r["state"] == 0]
    hi = [r for r in rows if r["state"] == 1]

    def p(rs, k):
        return [r["probes"][k] for r in rs]
    if cell == "cmos2cml_1":
        # A low: X above VR, Q1 on; A high: X below VR, Q2 on
        xlo, xhi = p(lo, "x_minus_vr"), p(hi, "x_minus_vr")
        return {"swing": span([abs(r["value"]) for r in rows]) + " V",
                "x_minus_vr": f"A low: {min(xlo):+.3f} .. {max(xlo):+.3f} V; "
                              f"A high: {max(xhi):+.3f} .. {min(xhi):+.3f} V",
                "vce_tail": span(p(rows, "vce_tail")) + " V",
                "vce_pair_on": span(p(lo, "vce_q1") + p(hi, "vce_q2")) + " V",
                "vce_pair_off": span(p(lo, "vce_q2") + p(hi, "vce_q1")) + " V",
                "VCC - VR (the CDL's comment)": span(p(rows, "vr_below_vcc")) + " V",
                "VCC - X, A high (the CDL's comment)": span(p(hi, "x_below_vcc")) + " V"}
    # cml2cmos_1: A low: Q2 on, G's diode MP1 conducts, MP2 mirrors into RN (N high)
    zlo = [r["value"] for r in lo]
    return {"n_high": span(p(lo, "n")) + " V", "n_low": span(p(hi, "n")) + " V",
            "z": f"A low: {span(zlo)} V; A high: "
                 + ("VDD" if all(abs(r["value"] - r["vdd"]) < 0.0005 for r in hi)
                    else span([r["value"] - r["vdd"] for r in hi]) + " V from VDD"),
            "vce_pair": span(p(rows, "vce_q1") + p(rows, "vce_q2")) + " V",
            "vce_tail": span(p(rows, "vce_tail")) + " V",
            "vsg_diode": span(p(lo, "vsg_mp1") + p(hi, "vsg_mp0")) + " V"}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", action="append", choices=sorted(PROBES), help="default: both")
    ap.add_argument("--no-transient", action="store_true")
    a = ap.parse_args(argv)
    work = Path(tempfile.mkdtemp(prefix="iface-bench-"))
    for cell in a.cell or sorted(PROBES):
        gds = ROOT / "build" / "cells" / f"{cell}.gds"
        if not gds.is_file():
            print(f"iface_dc: {gds} not built (make cells)", file=sys.stderr)
            return 2
        for what, g in (("schematic", None), ("extracted", gds)):
            rows, bad, verdict = I.dc_truth(cell, g, work / cell / what, probes=PROBES[cell])
            print(f"{cell} {what} ({len(rows)} points, {len(bad)} failing, kit LVS {verdict}):")
            for k, v in figures(cell, rows).items():
                print(f"  {k}: \"{v}\"")
        if not a.no_transient:
            res, verdict = I.transient(cell, gds, work / cell / "tran")
            print(f"{cell} transient on the extraction (kit LVS {verdict}):")
            for c, r in res.items():
                if r["rise"] is None:
                    print(f"  {c}: {r['why']}")
                else:
                    print(f"  {c}: \"rise {r['rise'] * 1e12:.1f} ps, fall {r['fall'] * 1e12:.1f} ps\""
                          + ("" if r["ok"] else f"  NOT OK: {r['why']}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""pair-audit command line: thin drivers around KLayout and the kit scripts.

Each sub-command lives in its own module with `add_arguments(parser)` and
`run(args) -> int`. Exit status: 0 clean, 1 violations found, 2 bad input.
"""
import argparse
import importlib
import sys

from pair_audit import runs
from pair_audit.kit import InputError

# sub-command -> (module, one-line help). README.md's command table repeats these
# texts word for word (tests/test_cli.py compares it with `pair-audit --help`).
COMMANDS = {
    "all": ("pair_audit.checks.audit",
            "the default: build the project's cells, then kit DRC, frame deck, LVS (connectivity for "
            "cells without devices) and CML checks per cell, into one run (runs/all)"),
    "drc": ("pair_audit.checks.drc",
            "kit run_drc.py on library sheets (cells as far apart as the decks reach, one kit run per group of "
            "cells, markers given back per cell), one report grouped by layer then rule, each rule labelled minimal "
            "(precheck set), main or extra (sg13g2_maximal); --density, --antenna, --verify-minimal"),
    "frame": ("pair_audit.checks.frame",
              "decks/frame.drc: FR.h, FR.w, FR.vss, FR.vcc, FR.bias, FR.pin, FR.edge, FR.grid; every top cell "
              "of each file; --run RUN adds the section to an earlier run"),
    "lvs": ("pair_audit.checks.lvs",
            "kit LVS against the hand schematic, then every npn13G2 (Nx, we, le, m, terminal nets) and every "
            "mismatch named by device; a cell without devices gets the connectivity check instead"),
    "cml": ("pair_audit.checks.cml",
            "CML.pair, CML.bias, CML.headroom (+ .vce_max, .consistency), CML.tie, CML.em (resistor current "
            "density, Ic < 3 mA x Nx, 0.3..1.6 V VCE at hbt/res typ/wcs/bcs x -40/25/125 C x 3.0/3.3/3.6 V); "
            "spec from cells/<cell>/spec.yaml, --spec or none (--supply, --bias, see \"Tried on foreign layouts\"); "
            "limits in pair_audit/checks/cml_limits.yaml, pair_audit/checks/em_limits.yaml"),
    "cells": ("pair_audit.library.cells", "build every cell's GDS from its generator into build/cells"),
    "symmetry": ("pair_audit.checks.symmetry",
                 "every differential pair's two nets compared on klayout-pex capacitances (total, to ground, "
                 "coupling per aggressor); limits in pair_audit/checks/cml_limits.yaml (symmetry)"),
    "shuttle": ("pair_audit.checks.shuttle",
                "one page (shuttle.md + shuttle.json): ready for an IHP open-source shuttle? one verdict line, a "
                "row per check (precheck and full DRC, antenna, LVS, frame, CML, symmetry, emitter budget, pin "
                "labels, cell names)"),
    "bias": ("pair_audit.library.bias", "the bias cell's VB and the tail current it sets in its rated load over models x "
                                "temperatures x supplies, on the klayout-pex extraction of the cell as built (--gds G: "
                                "that layout; --schematic S: that CDL); exit 1 when a tail leaves the spec's tolerance"),
    "sim": ("pair_audit.library.sim", "klayout-pex extraction and ngspice transient of a cell at typ, slow and fast "
                              "against its Verilog model"),
    "array": ("pair_audit.library.array", "write an abutment array of cells (rows plain/mirrored) for the kit DRC"),
    "kitxor": ("pair_audit.library.kitxor", "XOR our cells against the kit's standard cells (none may be equal)"),
    "lef": ("pair_audit.library.lef", "write or check (--check) the LEF of the library (lib/lef, SITE DHSite)"),
    "liberty": ("pair_audit.library.liberty", "characterise the cells with ngspice into Liberty (lib/liberty, typ, "
                                      "slow and fast; --update, --check)"),
    "summary": ("pair_audit.library.summary", "lib/reports/summary.md and library.png from the Liberty; --cells also "
                                      "lib/reports/<cell>.md from a kit DRC, kit LVS and extracted-bench run per "
                                      "cell"),
    "block": ("pair_audit.library.block", "OpenROAD place and route of a block of flow/ on DHSite rows, merged GDS, kit "
                                  "DRC and LVS (--block block: flow/block.v, lib/reports/block.md; --block prbs: "
                                  "flow/prbs.v, STA clock with routed parasitics, extracted PRBS-7 transient, "
                                  "lib/reports/prbs.md; --block mixed: flow/mixed.v, the mixed CMOS/CML block, "
                                  "lib/reports/mixed_block.md)"),
}

EPILOG = """\
every check takes the same input shape:
  pair-audit drc|frame|lvs|cml [GDS ...] [--cell C ...] [--schematic S] [--out D] [--jobs N]
  no GDS: the project's cells (cells/<name>/); reports in runs/<command>/<run>/, `latest` -> newest
exit status: 0 clean, 1 findings, 2 bad input or environment (one line on stderr)"""


def build_parser():
    """-> (parser, {command: module}) (a command whose module is missing is listed but not run)."""
    parser = argparse.ArgumentParser(prog="pair-audit", description=__doc__.splitlines()[0], epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    modules = {}
    for name, (modname, helptext) in COMMANDS.items():
        p = sub.add_parser(name, help=helptext, description=helptext)
        try:
            mod = importlib.import_module(modname)
        except ModuleNotFoundError as e:
            if e.name != modname:
                raise
            continue  # sub-command not built yet
        mod.add_arguments(p)
        modules[name] = mod
    return parser, modules


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        argv = ["all"]
    parser, modules = build_parser()
    restore = runs.guard(argv[0] if argv and argv[0] in COMMANDS else "")
    try:
        args = parser.parse_args(argv)
        if args.command not in modules:
            print(f"pair-audit: {args.command}: not available yet", file=sys.stderr)
            return 2
        try:
            return modules[args.command].run(args)
        except InputError as e:
            return _fail(args.command, str(e))
        except OSError as e:
            # an output folder that cannot be written (read-only, full, gone) or an
            # input that cannot be read: one line, not a traceback
            what = f" {e.filename}" if e.filename else ""
            return _fail(args.command, f"{e.strerror or e}:{what}".rstrip(":"))
        except (SystemExit, KeyboardInterrupt):
            raise
        except BaseException:
            runs.mark_incomplete("the run stopped on an internal error (traceback above)")
            raise
    finally:
        restore()


def _fail(command, msg):
    marked = runs.mark_incomplete(msg)
    where = f"; run folder {marked[0]} marked incomplete, `latest` unchanged" if marked else ""
    print(f"pair-audit {command}: error: {msg}{where}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())

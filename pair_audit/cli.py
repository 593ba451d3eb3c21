"""pair-audit command line: thin drivers around KLayout and the kit scripts.

Each sub-command lives in its own module with `add_arguments(parser)` and
`run(args) -> int`. Exit status: 0 clean, 1 violations found, 2 bad input.
"""
import argparse
import importlib
import sys

from .kit import InputError

# sub-command -> (module, one-line help)
COMMANDS = {
    "cells": ("pair_audit.cells", "build every cell's GDS from source into build/cells"),
    "drc": ("pair_audit.drc", "kit DRC (minimal and maximal sets), one layer-grouped report per cell"),
    "lvs": ("pair_audit.lvs", "kit LVS plus the npn13G2 Nx report"),
    "frame": ("pair_audit.frame", "double-height frame deck (boundary, rails, bias, pins, edges)"),
    "cml": ("pair_audit.cml", "CML checks: pair matching, bias, headroom, ties"),
    "sim": ("pair_audit.sim", "extract (klayout-pex) and simulate a cell at its corners"),
    "array": ("pair_audit.array", "write an abutment array of cells (rows plain/mirrored) for the kit DRC"),
    "kitxor": ("pair_audit.kitxor", "XOR our cells against the kit's standard cells (none may be equal)"),
    "lef": ("pair_audit.lef", "write or check the LEF of the library (SITE DHSite)"),
    "liberty": ("pair_audit.liberty", "characterise the cells with ngspice into Liberty (typ, slow)"),
    "summary": ("pair_audit.summary", "lib/reports/summary.md: our cells next to the kit's (from the Liberty)"),
    "block": ("pair_audit.block", "place and route the test block with OpenROAD, merged DRC/LVS"),
    "all": ("pair_audit.audit", "build the cells and run every check on them (default)"),
}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        argv = ["all"]
    parser = argparse.ArgumentParser(prog="pair-audit", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    modules = {}
    for name, (modname, helptext) in COMMANDS.items():
        p = sub.add_parser(name, help=helptext)
        try:
            mod = importlib.import_module(modname)
        except ModuleNotFoundError as e:
            if e.name != modname:
                raise
            continue  # sub-command not built yet
        mod.add_arguments(p)
        modules[name] = mod
    args = parser.parse_args(argv)
    if args.command not in modules:
        print(f"pair-audit: {args.command}: not available yet", file=sys.stderr)
        return 2
    try:
        return modules[args.command].run(args)
    except InputError as e:
        print(f"pair-audit {args.command}: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

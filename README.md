# pair-audit

KLayout decks that catch what makes a SiGe current-mode-logic (CML) cell wrong on
IHP SG13G2, and a library of our own SiGe CML cells that proves them.

The kit's KLayout decks are sound on geometry but written for a person at the macro
window. pair-audit runs them in batch, keeps one parsed, layer-grouped report per
cell, keeps the minimal (precheck) and maximal (main + extra) rule sets apart, and adds
what the kit does not know about CML: the double-height cell frame, npn13G2 emitter
counts against the schematic, matched differential pairs, bias lines, tail headroom.

## Two commands on a fresh machine

```
make          # set up (.venv, .venv-pex), build every cell, audit the project's own cells
make test     # set up, then run every check (pytest, real tools); CI runs this via .ci/run
```

Both install what they need themselves: a Python 3.11 venv `.venv` with the
`pair_audit` package (klayout 0.30.8, pytest), and a Python 3.12 venv `.venv-pex`
with klayout-pex. They need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
(default `/opt/pdk`), and klayout, ngspice, openroad on PATH.

## Layout of the repository

- `pair_audit/`: the package and the `pair-audit` CLI (`cells`, `drc`, `lvs`, `frame`, `cml`, `sim`).
- `decks/`: Ruby DSL decks, one concern per file.
- `cells/<name>/`: generator (`layout.py`, KLayout Python), hand schematic (`<name>.cdl`),
  Verilog model (`<name>.v`), spec (`spec.yaml`: supply, tail current, swing, corners).
- `lib/`: committed LEF, Liberty and short reports. `bench/`: SPICE benches and benchmarks.
- `tests/cases/`: damaged copies (recipes that damage a generated cell, or hand netlists).
  `tests/fixtures/`: files from elsewhere.

Generated GDS goes to `build/` and reports to `runs/`; neither is committed.

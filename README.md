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
make          # set up, build every cell, audit the project's own cells (= pair-audit all)
make test     # set up, then run every check with the real tools (CI: .ci/run)
```

Both install what they need themselves: a Python 3.11 venv `.venv` with the
`pair_audit` package (klayout 0.30.8 from PyPI, pytest, pytest-xdist, pyyaml, psutil),
and a Python 3.12 venv `.venv-pex` with klayout-pex (DESIGN.md: kpex needs 3.12). They
need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) and klayout,
ngspice, iverilog, openroad and sta on PATH (all on the project's machine kind).

`make` writes `runs/audit/<run>/`: per cell `report.md` / `report.json` with one
section per check (kit DRC minimal and maximal, frame deck, kit LVS with the npn13G2
table, CML checks), the tools' own lyrdb files beside them
(`klayout build/cells/X.gds -m runs/audit/latest/X/report.lyrdb`), and `summary.md`
with a row per cell. A run folder is never overwritten; `latest` points at the newest.

## Commands

| command | what |
|---|---|
| `pair-audit` / `pair-audit all` | build the cells, then DRC + frame + LVS + CML per cell into one run |
| `pair-audit cells [NAME...]` | build GDS from the generators into `build/cells` |
| `pair-audit drc [GDS...] [--cell N] [--out D] [--jobs N] [--density] [--antenna] [--verify-minimal]` | kit `run_drc.py` per cell in parallel; report grouped by layer then rule, each rule labelled minimal (precheck set), main or extra (sg13g2_maximal), recommended or not; "minimal: N, maximal-only: M" at the top |
| `pair-audit frame [GDS...] [--run RUN]` | `decks/frame.drc`: FR.h, FR.w, FR.vss, FR.vcc, FR.bias, FR.pin, FR.edge, FR.grid |
| `pair-audit lvs [GDS] --cell C [--schematic S.cdl]` | kit LVS, then every npn13G2 with Nx/we/le/m and terminal nets; mismatches named by device (Nx, swapped terminals, missing/extra devices, resistor/MOS/tap parameters, unlabelled pins), floating HBT substrate |
| `pair-audit cml [CELL...]` | CML.pair, CML.bias, CML.headroom (+ .vce_max, .consistency), CML.tie; limits in `pair_audit/cml_limits.yaml` |
| `pair-audit sim CELL` | klayout-pex CC extraction, ngspice transient at typ/slow against the Verilog model (iverilog) |
| `pair-audit lef [--check]`, `pair-audit liberty [--update\|--check]` | views: `lib/lef/pair_audit.lef`, `lib/liberty/pair_audit_{typ,slow}.lib` |
| `pair-audit summary [--cells [CELL...]] [--check]` | `lib/reports/summary.md` from the Liberty; `--cells` also writes `lib/reports/<cell>.md` per logic cell from a kit DRC (`--no_density`), kit LVS and extracted-bench run, cells in parallel (`make reports`, 2-5 min measured on a loaded 8-core machine); `--check` compares instead |
| `pair-audit block` | OpenROAD place and route of `flow/block.v` on DHSite rows, merged GDS, kit DRC and LVS; `lib/reports/block.md` |
| `pair-audit array`, `pair-audit kitxor` | abutment arrays for the kit DRC; XOR of our cells against every kit standard cell |

Exit status everywhere: 0 clean, 1 findings, 2 bad input (one line naming the file or cell).
The `frame`, `lvs` and `cml` sections can be added to an existing DRC run with `--run RUN_DIR`.

## The frame and the level convention

Cells are double height (7.56 um = two 3.78 um rows), a whole number of 0.48 um sites,
origin at the lower-left corner, prBoundary (189/4) over the cell. VSS runs on Metal1
rails 0.44 um wide on both edges, with p-taps along them. VCC runs on a full-width
Metal3 rail, 0.88 um wide, centred at 3.78 um: there is no Metal1 rail at mid height
because the npn13G2 terminals own that band, so blocks use DHSite rows (`SITE DHSite`
0.48 x 7.56) with no Metal1/Metal2 follow-pin across mid-height. VB (the tail bias) is
never on a rail: it has its own Metal1 track or Metal2; the library uses one VB,
1.75 V, for every cell (tail VCE = VCC - VB = 1.55 V for a single-level cell at typ,
0.35 V for a two-level tail at slow -40 C). Metal2/Metal3 stay 0.46 um clear of the VSS
rail centres and no cell draws Metal4: the block's strap via stacks land on the rails
(FR.grid). The numbers live in one place,
`pair_audit/frame_rules.json` (read by `pair_audit/draw.py`, `decks/frame.drc` and the
LEF writer). Every cell ties its own substrate next to each HBT, so there is no tap cell.

Logic levels: all CML outputs are collector level (high = VCC, low = VCC - 300 mV).
Every input of `cml_buf_1`, `cml_xor2_1`, `cml_and2_1`, `cml_dlatch_1` accepts it; the
lower-level inputs of the two-level cells (B, CK) are shifted one VBE inside the cell.
`cml_ef_1` is the exception: its outputs are one VBE lower (0.85 V typ) and are meant
for loads that expect that level (long wires, off-block inputs). No input of ours takes
them: measured with the extracted follower driving `cml_buf_1` at VB 1.75 V, the
buffer's off-side pair HBT sees VCE 1.78 V at typ (above the model's 1.6 V) and its tail
0.25 V at slow -40 C. A collector-level input and a one-VBE-lower input differ by 0.85 V
of common mode, and the window between saturation and VCE max (1.3 V) cannot hold both
over 3.0-3.3 V and -40..125 C, so "every input accepts every output" holds for every
cell but the follower.

## Cells

| cell | what | sites | supply, tail |
|---|---|---|---|
| `cml_buf_1` | buffer Z = A | 43 | 3.3 V (slow 3.0 V), 0.5 mA, 300 mV swing |
| `cml_xor2_1`, `cml_and2_1` | two-level series-gated, A upper, B lower (shifted in the cell) | see spec.yaml | 3.3 V, 0.5 mA |
| `cml_dlatch_1` | D latch, transparent while CK high | see spec.yaml | 3.3 V, 0.5 mA |
| `cml_ef_1` | differential emitter follower, Z = A - VBE | 56 | 3.3 V, 0.5 mA per side |
| `cml_fill_1/2/4` | fill: rails, edge ties, no devices (DC test instead of LVS/simulation) | 1, 2, 4 | - |

Each `cells/<name>/` has the generator `layout.py` (KLayout Python, kit PCells npn13G2
and rppd), the hand schematic `<name>.cdl`, the Verilog model `<name>.v` and `spec.yaml`
(supply, tail current, swing, corners, pins). `lib/reports/summary.md` compares them with
the kit's nearest CMOS cells, `lib/reports/<cell>.md` adds per cell what was measured on it
(`pair-audit summary --cells`); `lib/reports/block.md` is the routed block.

## Tests (`make test`)

pytest with pytest-xdist over every cell found in `cells/`: kit DRC (`--no_density`)
alone, in abutment arrays (plain, mirrored, two rows sharing VSS) and beside the kit's
fill cells; kit LVS against the hand schematic; klayout-pex + ngspice at typ and slow
against the Verilog model (swing 250-400 mV, 0.3 <= VCE <= 1.6 V); the frame, LVS-Nx
and CML decks; the DRC batch driver; LEF/Liberty regeneration and arc re-simulation;
the OpenROAD block with merged DRC/LVS; the XOR against the kit cells; the per-cell
reports regenerated and compared with the committed ones (statuses and Liberty numbers
exact, bench numbers within the tolerance each report states). Every check has
damaged copies in `tests/cases/` (recipes that damage a generated cell, or hand
netlists) that it must flag. The run ends with a table of stages, their wall time and
their failures.

### The damage suite

`tests/damage_suite.py` registers every file in `tests/cases/` with the test that uses it
and the check that must catch it (recipe families by prefix and their `RULE` /
`KIT_EXPECT`; the others by name). After the stage table the run prints one row per case:
role (damage, control, fixture, helper), status (caught / NOT CAUGHT / NOT RUN) and the
check. The run fails if a file in `tests/cases/` is registered by no rule, if a damage's
test failed (NOT CAUGHT), or, in a whole run (`make test`, `--damage-suite=on`), if its
test was skipped, deselected or not collected; a run of a subset judges only the cases
whose tests ran. Each damage issue 9 names has its case(s): kit DRC spacing
(`buf_m1_spacing`, `and_m2_spacing`), only contact of a node (`buf_tail_open`), inputs
swapped (`sim_inputs_swapped` in the buffer, `sim_latch_d_ck_swapped`: D and CK of the latch; simulation), inner node cut (`xor_inner_cut`), LEF pin moved
(`lef_pin_moved`), Liberty delay halved (`liberty_delay_halved`), and the frame, Nx and
CML decks' own copies. `tests/test_damage_suite.py` proves that removing a check fails
the suite: it runs pytest on one damage test with that check neutralised
(`tests/neutralise.py`: LEF compare a no-op, kit DRC reader finding nothing, kit LVS
always matching, arc re-simulation tolerance unlimited, frame deck reading no markers)
and requires exit 1 with the case reported NOT CAUGHT (27-65 s wall for the five).

### Measured CI times

`bash .ci/run` on a clean clone at commit 4337da7 (2026-12-16, this machine: 8
cores, restricted with `taskset`; `.ci/run` prints cores and load before and after):

| run | wall | result |
|---|---|---|
| 4 cores, clean clone, venv set-up included, load 0.5 at start | 6 min 32 s (pytest 353 s) | 225 passed, 3 skipped; damages caught 56 of 56 |
| 4 cores, clean clone at bc85525 (block clock 150 ps, latch D/CK swap case), set-up included, load 5 | 7 min 36 s (pytest 421 s) | 226 passed, 3 skipped; 57 of 57 |
| 2 cores, `make test JOBS=2`, venvs already set up, load 0.2 at start | 12 min 25 s (pytest 745 s) | 225 passed, 3 skipped; 56 of 56 |
| 2 cores, `JOBS=2`, earlier commit 0d39d15, load 10-27 from other jobs | 33 min 39 s | 2 failed (cml_dlatch_1 arcs: committed Liberty stale after the redraw, since regenerated) |

Stages of the 4-core run (wall span from first start to last end, and summed test time;
stages run in parallel across the xdist workers, so the spans overlap):

| stage | tests | wall s | test s |
|---|---|---|---|
| kit DRC + LVS per cell, arrays, damaged copies | 41 | 320 | 546 |
| CML deck | 22 | 119 | 122 |
| frame deck | 27 | 103 | 105 |
| XOR against kit cells | 12 | 86 | 1 |
| Liberty regeneration + arcs | 18 | 81 | 147 |
| cell reports vs regenerated | 19 | 56 | 155 |
| batch DRC driver | 11 | 54 | 54 |
| LVS Nx extension | 19 | 39 | 74 |
| block: OpenROAD, STA, merged DRC/LVS | 16 | 33 | 66 |
| damage suite: registry, checks neutralised | 12 | 27 | 27 |
| extraction + ngspice | 13 | 27 | 69 |
| fill cells DC test, LEF regeneration, arrays | 18 | <1 | 2 |

The venv set-up (pip: klayout, klayout-pex) took about 40 s of the clean-clone run.
`make test` regenerates the whole Liberty library and compares it with the committed
files; the regeneration (48 ngspice runs, both corners) took 98 s wall on 4 cores and
211 s on 2 (`taskset`, machine load 5-10 from other jobs); before, 25-45 min. The gain:
ngspice on one thread (its OpenMP default of 2 spin-waits, 10x slower when cores are
shared) and the KLU solver (the slow-corner operating points of the 25/36-copy benches:
3 s instead of 40 s; identical Liberty numbers).

## Benchmark

`make bench-drc` (bench/drc_batch.py) audits the project's cells and the DRC test
layouts with the driver (cells in parallel) and with one plain run_drc.py per cell,
checks that both find the same violations and prints the wall-time ratio. Measured only
on a machine loaded by other jobs (load average 30-50): ratio driver/plain 1.00 to 1.13,
i.e. no gain there; a quiet-machine figure is still to be measured.

## Substitutions

- DESIGN.md names no tool that is missing; the "minimal" deck is the kit's `--precheck_drc`
  set and "maximal" the main deck plus `sg13g2_maximal.drc`, read from one kit run per cell
  (`--verify-minimal` runs the precheck itself and compares).
- Magic/netgen do not handle npn13G2 (DESIGN.md section 3); LVS is the kit's KLayout LVS.

## Layout of the repository

- `pair_audit/`: the package and the CLI. `decks/`: Ruby DSL decks (`frame.drc`, `cml.drc`).
- `cells/<name>/`: one folder per cell. `lib/`: LEF, Liberty, short reports.
- `flow/`: the OpenROAD block. `bench/`: benchmarks. `tests/cases/`: damaged copies.

Generated GDS goes to `build/` and reports to `runs/`; neither is committed.

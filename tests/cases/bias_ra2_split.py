"""cml_bias_1 with RA2 drawn as 22 rsil pieces (11 columns of two stacked pieces)
where the cell draws 9 (cells/cml_bias_1/layout.py), of the same width and the
same total length. The kit LVS merges series pieces (l summed) before it compares,
so it matches the hand schematic; electrically the 13 more pairs of heads add
about 230 ohm to RA (about +20 % in RA, and the tails with it). `pair-audit bias
--gds` of this layout must fail the spec's tolerance, and the VB it makes must
differ from the built cell's: the bias figures and VB come from the layout as
drawn, not from its schematic (issue 24)."""
from pair_audit.library.cells import load_generator, new_layout

CELL = "cml_bias_1"
COLUMNS, STACK = 11, 2


def build(out_dir):
    """Write <out_dir>/cml_bias_1.gds (the damaged copy); returns its path."""
    from pathlib import Path
    gen = load_generator(CELL)
    total = gen.RSIL_N * gen.RSIL_STACK * gen.RSIL_L
    pieces = COLUMNS * STACK
    length = round(total / pieces / 0.005) * 0.005
    # the kit LVS compares the summed length: the split must keep it exactly
    assert abs(length * pieces - total) < 1e-6, f"{total} um does not split into {pieces} pieces on the 5 nm grid"
    assert pieces > gen.RSIL_N * gen.RSIL_STACK, "the damage must add pieces"
    gen.RSIL_N, gen.RSIL_STACK, gen.RSIL_L = COLUMNS, STACK, length
    ly = new_layout()
    gen.build(ly)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    ly.write(str(out / f"{CELL}.gds"))
    return out / f"{CELL}.gds"

"""cml_dlatch_1 with D and CK swapped: the pin labels D_P/D_N and CK_P/CK_N
trade places (D on the emitter followers of the lower level, CK on the upper
data pair). The layout is still DRC clean; the kit LVS must report a mismatch
against the hand schematic."""
CELL = "cml_dlatch_1"
KIT_EXPECT = {"lvs": "mismatch"}
SWAP = {"D_P": "CK_P", "CK_P": "D_P", "D_N": "CK_N", "CK_N": "D_N"}


def damage(layout, cell):
    text_li = layout.find_layer(8, 25)
    seen = set()
    for s in list(cell.shapes(text_li).each()):
        if s.is_text() and s.text.string in SWAP:
            t = s.text.dup()
            seen.add(t.string)
            t.string = SWAP[t.string]
            s.text = t
    assert seen == set(SWAP), f"labels found: {sorted(seen)}"

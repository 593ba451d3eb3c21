"""Damage recipe: remove every substrate tie of a generated cell.

Deletes each top-level Cont that lands on p+ Activ outside a device (the
contacts of the edge p-taps and of the ties on the HBT rings). The substrate
under the HBTs then reaches no metal: their S terminals float. The kit's LVS
does not object to that by itself; `pair-audit lvs` must.
"""


def damage(layout, cell):
    import klayout.db as kdb

    def region(name_layer, datatype, rec=True):
        li = layout.find_layer(name_layer, datatype)
        if li is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(li)) if rec else kdb.Region(cell.shapes(li))

    ptap = region(1, 0) & region(14, 0)          # Activ and pSD
    ptap -= region(7, 0)                          # not nSD
    cont = layout.find_layer(6, 0)
    removed = 0
    for sh in list(cell.shapes(cont).each()):
        if not (kdb.Region(sh.polygon) & ptap).is_empty():
            cell.shapes(cont).erase(sh)
            removed += 1
    if removed == 0:
        raise AssertionError(f"{cell.name}: no substrate tie contact found to remove")
    return removed

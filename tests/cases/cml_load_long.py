"""CML.pair: one collector load (RLP, on Z_P) drawn 0.1 um longer than RLN.

The rppd keeps its origin (body start, lower head on Z_P); its upper head moves
up by 0.1 um and still lands on the VCC via stack's Metal1 pad."""
from cml_util import instances, label, replace_pcell, schematic_params, um

CELL = "cml_buf_1"
RULE = "CML.pair"
NAMES = ["RLP", "RLN"]
LONGER = 0.1


def damage(layout, cell):
    p = label(cell, "Z_P")
    res = instances(cell, "rppd")
    # the loads are the shortest rppd (RC, the tail's collector resistor, sits
    # nearer to the Z_P label than RLP does)
    hmin = min(i.dbbox().height() for i in res)
    res = [i for i in res if abs(i.dbbox().height() - hmin) < 0.01]
    r = min(res, key=lambda i: i.dbbox().center().distance(p))
    pr = schematic_params(CELL, "RLP")
    w, l = um(pr["w"]), um(pr["l"])
    b = r.dbbox()
    replace_pcell(cell, r, "rppd", {"w": f"{w}u", "l": f"{round(l + LONGER, 3)}u", "Calculate": "R"})
    return b

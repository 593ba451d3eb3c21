"""Damaged placement: one logic cell of the placed block moved up by half a
double-height row (3.78 um), i.e. onto the row pair with the wrong rails: VCC
Metal3 at its edges, VSS at its mid-height. This is what OpenROAD's detailed
placement did to about half of the cells when the rows were CoreSite rows
(DESIGN.md section 1). The row-parity check must name the instance."""
import re

DY = 3780          # DEF units (1000 per um)


def damage(def_text, lef_text=None):
    """Return (damaged DEF text, name of the moved instance)."""
    m = re.search(r"^(\s*-\s+(u_\w+)\s+\S+\s+\+\s+PLACED\s+\(\s*(-?\d+)\s+)(-?\d+)(\s*\))", def_text, re.M)
    if not m:
        raise ValueError("no placed u_* instance in the DEF")
    new = m.group(1) + str(int(m.group(4)) + DY) + m.group(5)
    return def_text[:m.start()] + new + def_text[m.end():], m.group(2)

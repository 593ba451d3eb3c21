"""Damaged copy of flow/sta.tcl (issue 30): the routed SPEF read for the typ corner
only, so the slow corner times the routed PRBS block without wire parasitics (the RC
corner pairing of flow/constraints.yaml changed)."""
BLOCK = "prbs"
FILE = "sta.tcl"
EXPECT = "prbs, slow: the flow's RC is none"


def damage(text):
    new = text.replace("read_spef $::env(SPEF)", "read_spef -corner typ $::env(SPEF)")
    assert new != text, "no `read_spef $::env(SPEF)` in sta.tcl"
    return new

"""Damaged copy of flow/sta.tcl (issue 30): the slow corner reads the typ Liberty files
(the Liberty corner pairing changed)."""
BLOCK = "block"
FILE = "sta.tcl"
EXPECT = "block, slow: the flow reads Liberty ['lib/liberty/pair_audit_typ.lib']"


def damage(text):
    new = text.replace("foreach f $::env(LIB_SLOW) { read_liberty -corner slow $f }",
                       "foreach f $::env(LIB_TYP) { read_liberty -corner slow $f }")
    assert new != text, "no LIB_SLOW read_liberty line in sta.tcl"
    return new

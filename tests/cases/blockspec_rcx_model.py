"""Damaged copy of flow/pnr.tcl (issue 30): OpenRCX asked for extraction model 1 of the
rules (a corner the IHP rules file does not hold)."""
BLOCK = "prbs"
FILE = "pnr.tcl"
EXPECT = "'model_index': 1"


def damage(text):
    new = text.replace("-ext_model_index 0", "-ext_model_index 1")
    assert new != text, "no `-ext_model_index 0` in pnr.tcl"
    return new

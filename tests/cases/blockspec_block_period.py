"""Damaged copy of flow/block.sdc (issue 30): the block's clock relaxed from 150 ps to
400 ps. The block still closes (its STA asks only for no negative slack), so only the
compare with flow/constraints.yaml catches it."""
import re

BLOCK = "block"
FILE = "block.sdc"
EXPECT = "-period 400 "


def damage(text):
    new = re.sub(r"^set period\s+150\.0\b", "set period 400.0", text, count=1, flags=re.M)
    assert new != text, "no `set period 150.0` line"
    return new

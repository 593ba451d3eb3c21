# Case metadata for cml_no_level_shift.cdl; the spec is cml_xor2_1's own (same
# supply, corners, VB, tail current) with one change: B is driven at collector
# level (level 0) instead of the emitter-follower level the cell's lower pair
# needs (level 1, from cml_ef_1: README level convention).
case: {cell: cml_xor2_1, spec_from: cml_xor2_1, rule: CML.headroom, also: [CML.em], names: [Q5, Q6, "no headroom", "at any supply"]}
sim:
  pins:
    B: {level: 0}
# also: CML.em checks the VCE window at every corner and supply, so it sees the
# same saturated / over-voltage HBTs (and the currents of the wrong stack).

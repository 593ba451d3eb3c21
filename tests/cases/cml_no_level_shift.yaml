# Case metadata for cml_no_level_shift.cdl; the spec is cml_xor2_1's own
# (nothing overridden: same supply, corners, VB, tail current).
case: {cell: cml_xor2_1, spec_from: cml_xor2_1, rule: CML.headroom, names: [Q5, Q6, "no headroom", "at any supply"]}

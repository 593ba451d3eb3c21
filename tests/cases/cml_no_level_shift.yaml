# Spec override for cml_no_level_shift (merged over cells/cml_buf_1/spec.yaml): 0.5 mA tail with
# 0.25 V degeneration (DESIGN.md 2 two-level figure), so VB = VBE + 0.25 V per
# corner (VBE at 0.5 mA from pair_audit/cml_limits.yaml); every input pin at
# collector level (lower levels are shifted inside the cell).
case: {cell: cml_xor2_x, spec_from: cml_buf_1, rule: CML.headroom, names: [Q5, Q6, "no headroom", "at any supply"]}
cell: cml_xor2_x
degeneration_r: 499
bias:
  VB: {typ: 1.09, slow: 1.02, cold: 1.15}
sim:
  pins: {A: {level: 0}, B: {level: 0}, Z: {level: 0}}

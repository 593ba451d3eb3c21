# Case metadata for cml_em_load_narrow.cdl; the spec is cml_buf_1's own.
case: {cell: cml_buf_1, spec_from: cml_buf_1, rule: CML.em, names: [RLP, RLN, "rppd w=0.4 um"]}

# Refused placement description: a MIM unit 5 nm longer than the kit's largest square

MIM = {"name": "cap", "primitive": "MimCapArray", "rows": 2, "columns": 2, "w": 5.0, "l": 5.0, "nets": {"TOP": "TOP", "BOTTOM": "BOTTOM"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[MIM]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[dict(MIM, w=75.0, l=75.005)]]},
}

# Refused placement description: a MIM unit 5 nm shorter than the kit's minimum side

MIM = {"name": "cap", "primitive": "MimCapArray", "rows": 2, "columns": 2, "w": 5.0, "l": 5.0, "nets": {"TOP": "TOP", "BOTTOM": "BOTTOM"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[MIM]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[dict(MIM, l=1.135)]]},
}

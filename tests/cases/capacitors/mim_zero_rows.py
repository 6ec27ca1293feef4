# Refused placement description: a MIM capacitor array of no rows

MIM = {"name": "cap", "primitive": "MimCapArray", "rows": 2, "columns": 2, "w": 5.0, "l": 5.0, "nets": {"TOP": "TOP", "BOTTOM": "BOTTOM"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[MIM]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[dict(MIM, rows=0)]]},
}

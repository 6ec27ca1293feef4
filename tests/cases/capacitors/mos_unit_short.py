# Refused placement description: a MOS capacitor unit below the kit's shortest gate

MOS = {"name": "cap", "primitive": "MosCapArray", "rows": 2, "columns": 2, "fingers": 1, "w": 1.0, "l": 1.0, "nets": {"G": "G", "B": "B"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["G", "B"], "rows": [[MOS]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["G", "B"], "rows": [[dict(MOS, l=0.125)]]},
}

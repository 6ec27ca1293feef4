# Refused placement description: a MOS capacitor array of 1001 gates (7 x 11 units of 13 fingers)

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}
MOSCAP = {"name": "cap", "primitive": "MosCapArray", "rows": 2, "columns": 2, "fingers": 2, "w": 1.0, "l": 1.0, "nets": {"G": "G", "B": "B"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["G", "B"], "rows": [[dict(MOSCAP, rows=7, columns=11, fingers=13)]]},
}

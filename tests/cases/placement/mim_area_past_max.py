# Refused placement description: a MIM array just past 0.1 mm2 (4 x 5 units of 50.005 x 100 um)

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}
MIM = {"name": "cap", "primitive": "MimCapArray", "rows": 4, "columns": 5, "w": 50.005, "l": 100.0, "nets": {"TOP": "TOP", "BOTTOM": "BOTTOM"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[MIM]]},
}

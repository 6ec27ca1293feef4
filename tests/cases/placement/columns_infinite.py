# Refused placement description: a MIM array of infinitely many columns

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}
MIM = {"name": "cap", "primitive": "MimCapArray", "rows": 1, "columns": 1, "w": 5.0, "l": 5.0, "nets": {"TOP": "TOP", "BOTTOM": "BOTTOM"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[dict(MIM, columns=float("inf"))]]},
}

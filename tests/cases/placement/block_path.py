# Refused placement description: a block name with a path separator

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
    "../x": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
}

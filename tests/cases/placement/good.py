# Placement description that builds: the limits of the last two cases, just met

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
    "narrow": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[dict(GOOD, w=0.3)]]},
}

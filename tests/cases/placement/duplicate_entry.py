# Refused placement description: two entries with the same name

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B", "D2", "G2", "S2", "B2"],
            "rows": [[GOOD, dict(GOOD, nets={"D": "D2", "G": "G2", "S": "S2", "B": "B2"})]]},
}

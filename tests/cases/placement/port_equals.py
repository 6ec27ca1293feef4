# Refused placement description: a port name that SPICE reads as a parameter

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["D", "G=1", "S", "B"],
            "rows": [[dict(GOOD, nets={"D": "D", "G": "G=1", "S": "S", "B": "B"})]]},
}

# Refused placement description: a guard ring of infinite contact pitch

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}
RING = {"name": "ring", "primitive": "GuardRing", "kind": "ptap", "width": 5.0, "height": 5.0, "pitch": 0.5, "nets": {"RING": "RING"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["RING"], "rows": [[dict(RING, pitch=float("inf"))]]},
}

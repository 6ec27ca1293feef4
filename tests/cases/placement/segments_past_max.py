# Refused placement description: a resistor one segment past the largest

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}
RESISTOR = {"name": "res", "primitive": "Resistor", "segments": 2, "w": 0.5, "l": 5.0, "nets": {"PLUS": "PLUS", "MINUS": "MINUS", "B": "B"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["PLUS", "MINUS", "B"], "rows": [[dict(RESISTOR, segments=65)]]},
}

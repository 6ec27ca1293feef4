# Placement description that builds: one segment at exactly the smallest w and l, and eight wide ones

GOOD = {"name": "res", "primitive": "Resistor", "segments": 1, "w": 0.5, "l": 0.5, "nets": {"PLUS": "PLUS", "MINUS": "MINUS", "B": "B"}}

BLOCKS = {
    "smallest": {"kit": "ihp-sg13g2", "ports": ["PLUS", "MINUS", "B"], "rows": [[GOOD]]},
    "eight": {"kit": "ihp-sg13g2", "ports": ["PLUS", "MINUS", "B"], "rows": [[dict(GOOD, segments=8, w=2.0, l=3.0)]]},
}

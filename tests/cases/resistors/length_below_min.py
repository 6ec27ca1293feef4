# Refused placement description: l just under Rppd.e

GOOD = {"name": "res", "primitive": "Resistor", "segments": 2, "w": 0.5, "l": 2.0, "nets": {"PLUS": "PLUS", "MINUS": "MINUS", "B": "B"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["PLUS", "MINUS", "B"], "rows": [[GOOD]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["PLUS", "MINUS", "B"], "rows": [[dict(GOOD, l=0.495)]]},
}

# Placement description that is refused: a good dantenna array, then a ring whose contact pitch is past the limit

GOOD = {"name": "esd", "primitive": "DiodeArray", "kind": "dantenna", "fingers": 2, "w": 1.0, "l": 6.3, "pitch": 0.5,
        "nets": {"PAD": "PAD", "RING": "VSS", "SUB": "VSS"}}
RING = {"name": "ring", "primitive": "GuardRing", "kind": "ptap", "width": 5.0, "height": 5.0, "pitch": 0.545,
        "nets": {"RING": "VSS"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["PAD", "VSS"], "rows": [[GOOD]]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["VSS"], "rows": [[RING]]},
}

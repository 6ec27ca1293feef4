"""A block whose ring pitch is past the kit's limit."""

BLOCKS = {
    "wide": {"kit": "ihp-sg13g2", "ports": ["VSS"],
             "rows": [[{"name": "ring", "primitive": "GuardRing", "kind": "ptap", "width": 5.0, "height": 3.0,
                        "pitch": 0.545, "nets": {"RING": "VSS"}}]]},
}

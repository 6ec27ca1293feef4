# Refused placement description: no BLOCKS

CELLS = {"good": {"kit": "ihp-sg13g2", "ports": ["A"], "rows": []}}

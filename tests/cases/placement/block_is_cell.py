# Refused placement description: a block named as its own primitive cell

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
    "mosn_f2_w1_l0p13": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
}

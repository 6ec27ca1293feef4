# Refused placement description: a block named as a primitive cell of another block

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[GOOD]]},
    "Mosn_f2_w1_l0p13": {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"], "rows": [[dict(GOOD, fingers=1)]]},
}

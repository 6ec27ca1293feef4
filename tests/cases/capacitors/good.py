# Placement description that builds: the MIM limits of the refused cases, just met

MIM = {"name": "cap", "primitive": "MimCapArray", "rows": 2, "columns": 2, "w": 5.0, "l": 5.0, "nets": {"TOP": "TOP", "BOTTOM": "BOTTOM"}}

BLOCKS = {
    "mim_min_w": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[dict(MIM, rows=1, columns=1, w=1.14, l=1.145)]]},
    "mim_min_l": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[dict(MIM, rows=1, columns=1, w=1.145, l=1.14)]]},
    "mim_max": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[dict(MIM, rows=1, columns=1, w=75.0, l=75.0)]]},
}

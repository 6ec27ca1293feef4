# Routed description that is refused: a good two-inverter chain, then one whose second output goes nowhere

def stage(name, a, y):
    return {"name": name, "primitive": "Inverter", "nmos": {"fingers": 1, "w": 1.0, "l": 0.13},
            "pmos": {"fingers": 1, "w": 2.0, "l": 0.13}, "nets": {"A": a, "Y": y, "VDD": "VDD", "VSS": "VSS"}}


RAILS = {"bottom": "VSS", "top": "VDD"}

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["A", "Y", "VDD", "VSS"], "nets": ["N1"],
             "rows": [{"entries": [stage("inv1", "A", "N1"), stage("inv2", "N1", "Y")], "rails": RAILS}]},
    "bad": {"kit": "ihp-sg13g2", "ports": ["A", "VDD", "VSS"], "nets": ["N1", "N9"],
            "rows": [{"entries": [stage("inv1", "A", "N1"), stage("inv2", "N1", "N9")], "rails": RAILS}]},
}

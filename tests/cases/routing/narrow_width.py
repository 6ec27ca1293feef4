# Routed description that is refused: a good two-inverter chain, then one whose inner net is 5 nm too narrow

def stage(name, a, y):
    return {"name": name, "primitive": "Inverter", "nmos": {"fingers": 1, "w": 1.0, "l": 0.13},
            "pmos": {"fingers": 1, "w": 2.0, "l": 0.13}, "nets": {"A": a, "Y": y, "VDD": "VDD", "VSS": "VSS"}}


RAILS = {"bottom": "VSS", "top": "VDD"}
CHAIN = {"kit": "ihp-sg13g2", "ports": ["A", "Y", "VDD", "VSS"], "nets": ["N1"],
         "rows": [{"entries": [stage("inv1", "A", "N1"), stage("inv2", "N1", "Y")], "rails": RAILS}]}

BLOCKS = {
    "good": dict(CHAIN, widths={"N1": 0.2}),
    "bad": dict(CHAIN, widths={"N1": 0.195}),
}

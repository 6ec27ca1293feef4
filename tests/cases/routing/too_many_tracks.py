# Routed description that is refused: a good two-inverter chain, then 34 inverters in one row whose 17 inner
# nets all cross the middle of the row, one more than a channel's 16 tracks

def stage(name, a, y):
    return {"name": name, "primitive": "Inverter", "nmos": {"fingers": 1, "w": 1.0, "l": 0.13},
            "pmos": {"fingers": 1, "w": 2.0, "l": 0.13}, "nets": {"A": a, "Y": y, "VDD": "VDD", "VSS": "VSS"}}


RAILS = {"bottom": "VSS", "top": "VDD"}
NETS = 17
DRIVERS = [stage(f"drive{index}", f"A{index}", f"N{index}") for index in range(NETS)]
LOADS = [stage(f"load{index}", f"N{index}", f"Y{index}") for index in range(NETS)]

BLOCKS = {
    "good": {"kit": "ihp-sg13g2", "ports": ["A", "Y", "VDD", "VSS"], "nets": ["N1"],
             "rows": [{"entries": [stage("inv1", "A", "N1"), stage("inv2", "N1", "Y")], "rails": RAILS}]},
    "bad": {"kit": "ihp-sg13g2", "ports": [f"A{index}" for index in range(NETS)] + [f"Y{index}" for index in range(NETS)]
            + ["VDD", "VSS"], "nets": [f"N{index}" for index in range(NETS)],
            "rows": [{"entries": DRIVERS + LOADS, "rails": RAILS}]},
}

# Routed description that is refused: a MIM decap beside an inverter, first turned (MX) so that its BOTTOM
# pin faces the VSS rail, then upright, where the strap from BOTTOM would cross its own TOP pin

def stage(name, a, y):
    return {"name": name, "primitive": "Inverter", "nmos": {"fingers": 1, "w": 1.0, "l": 0.13},
            "pmos": {"fingers": 1, "w": 2.0, "l": 0.13}, "nets": {"A": a, "Y": y, "VDD": "VDD", "VSS": "VSS"}}


def block(orientation):
    cap = {"name": "cap", "primitive": "RoutedMimCap", "rows": 1, "columns": 1, "w": 7.0, "l": 7.0,
           "orientation": orientation, "nets": {"TOP": "Y", "BOTTOM": "VSS"}}
    return {"kit": "ihp-sg13g2", "ports": ["A", "Y", "VDD", "VSS"],
            "rows": [{"entries": [stage("inv", "A", "Y"), cap], "rails": {"bottom": "VSS", "top": "VDD"}}]}


BLOCKS = {
    "good": block("MX"),
    "bad": block("R0"),
}

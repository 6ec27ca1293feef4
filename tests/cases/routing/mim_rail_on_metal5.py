# Routed description that is refused: an inverter over its output's MIM decap, first with the plates taken
# down to Metal1, then as a plain MimCapArray, whose Metal5 bottom plate cannot take a Metal1 strap to the rail

def stage(name, a, y):
    return {"name": name, "primitive": "Inverter", "nmos": {"fingers": 1, "w": 1.0, "l": 0.13},
            "pmos": {"fingers": 1, "w": 2.0, "l": 0.13}, "nets": {"A": a, "Y": y, "VDD": "VDD", "VSS": "VSS"}}


def block(primitive):
    cap = {"name": "cap", "primitive": primitive, "rows": 1, "columns": 1, "w": 7.0, "l": 7.0,
           "nets": {"TOP": "Y", "BOTTOM": "VSS"}}
    return {"kit": "ihp-sg13g2", "ports": ["A", "Y", "VDD", "VSS"],
            "rows": [{"entries": [cap], "rails": {"top": "VSS"}},
                     {"entries": [stage("inv", "A", "Y")], "rails": {"bottom": "VSS", "top": "VDD"}}]}


BLOCKS = {
    "good": block("RoutedMimCap"),
    "bad": block("MimCapArray"),
}

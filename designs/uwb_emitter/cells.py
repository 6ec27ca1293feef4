"""Placement descriptions of the emitter's cells."""

KIT = "ihp-sg13g2"


def inverter(ports, nmos, pmos, nets=("A", "Y", "VDD", "VSS")):
    fingers, w, l = nmos
    entry = {
        "name": "inv",
        "primitive": "Inverter",
        "nmos": {"fingers": fingers, "w": w, "l": l},
        "pmos": dict(zip(("fingers", "w", "l"), pmos)),
        "orientation": "R0",
        "nets": dict(zip(("A", "Y", "VDD", "VSS"), nets)),
    }
    return {"kit": KIT, "ports": list(ports), "rows": [[entry]]}


def transistor(kind, fingers, w, l):
    entry = {
        "name": "mos",
        "primitive": "MosFingers",
        "kind": kind,
        "fingers": fingers,
        "w": w,
        "l": l,
        "orientation": "R0",
        "nets": {"D": "D", "G": "G", "S": "S", "B": "B"},
    }
    return {"kit": KIT, "ports": ["D", "G", "S", "B"], "rows": [[entry]]}


BLOCKS = {
    # ring inverters 1 and 2: weak NMOS, strong PMOS
    "inv_ring_high": inverter(("A", "Y", "VCCA", "VSS"), (1, 0.3, 0.13), (10, 3.0, 0.13),
                              nets=("A", "Y", "VCCA", "VSS")),
    # ring inverter 3: long channels, stronger PMOS
    "inv_ring_low": inverter(("A", "Y", "VCCA", "VSS"), (1, 1.0, 4.0), (7, 2.0, 4.0),
                             nets=("A", "Y", "VCCA", "VSS")),
    # output stage into the pad
    "inv_out": inverter(("A", "OUT", "VCCB", "VSS"), (48, 1.0, 0.13), (8, 1.0, 0.13),
                        nets=("A", "OUT", "VCCB", "VSS")),
    # size sweep
    "inv_x1": inverter(("A", "Y", "VDD", "VSS"), (1, 1.0, 0.13), (1, 2.0, 0.13)),
    "inv_x4": inverter(("A", "Y", "VDD", "VSS"), (4, 1.0, 0.13), (4, 2.0, 0.13)),
    "inv_x16": inverter(("A", "Y", "VDD", "VSS"), (16, 1.0, 0.13), (16, 2.0, 0.13)),
    # lone devices with the body apart from the source
    "nmos_f4": transistor("nmos", 4, 1.0, 0.13),
    "pmos_f4": transistor("pmos", 4, 2.0, 0.13),
    # smallest contacted devices, whose gate strap alone must meet M1.d
    "nmos_min": transistor("nmos", 1, 0.3, 0.13),
    "pmos_min": transistor("pmos", 1, 0.3, 0.13),
}

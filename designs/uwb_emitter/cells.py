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


def resistor(segments, w, l):
    entry = {
        "name": "res",
        "primitive": "Resistor",
        "segments": segments,
        "w": w,
        "l": l,
        "orientation": "R0",
        "nets": {"PLUS": "PLUS", "MINUS": "MINUS", "B": "B"},
    }
    return {"kit": KIT, "ports": ["PLUS", "MINUS", "B"], "rows": [[entry]]}


def switch_pair(nmos, pmos, inverter_nmos, inverter_pmos):
    roles = ("IN0", "IN1", "OUT", "SEL", "VDD", "VSS")
    size = ("fingers", "w", "l")
    entry = {
        "name": "tg",
        "primitive": "TransmissionGatePair",
        "nmos": dict(zip(size, nmos)),
        "pmos": dict(zip(size, pmos)),
        "inverter": {"nmos": dict(zip(size, inverter_nmos)), "pmos": dict(zip(size, inverter_pmos))},
        "orientation": "R0",
        "nets": {role: role for role in roles},
    }
    return {"kit": KIT, "ports": list(roles), "rows": [[entry]]}


def moscap(ports, rows, columns, fingers, w, l):
    entry = {
        "name": "cap",
        "primitive": "MosCapArray",
        "rows": rows,
        "columns": columns,
        "fingers": fingers,
        "w": w,
        "l": l,
        "orientation": "R0",
        "nets": dict(zip(("G", "B"), ports)),
    }
    return {"kit": KIT, "ports": list(ports), "rows": [[entry]]}


def mimcap(ports, rows, columns, w, l):
    entry = {
        "name": "cap",
        "primitive": "MimCapArray",
        "rows": rows,
        "columns": columns,
        "w": w,
        "l": l,
        "orientation": "R0",
        "nets": dict(zip(("TOP", "BOTTOM"), ports)),
    }
    return {"kit": KIT, "ports": list(ports), "rows": [[entry]]}


def diodes(kind, ports, fingers, w, l, pitch):
    # a dantenna's ring is the substrate, so its SUB is the ring net too
    pad, ring = ports[:2]
    entry = {
        "name": "esd",
        "primitive": "DiodeArray",
        "kind": kind,
        "fingers": fingers,
        "w": w,
        "l": l,
        "pitch": pitch,
        "orientation": "R0",
        "nets": {"PAD": pad, "RING": ring, "SUB": ports[-1]},
    }
    return {"kit": KIT, "ports": list(ports), "rows": [[entry]]}


def guard_ring(kind, net, width, height, pitch):
    entry = {
        "name": "ring",
        "primitive": "GuardRing",
        "kind": kind,
        "width": width,
        "height": height,
        "pitch": pitch,
        "orientation": "R0",
        "nets": {"RING": net},
    }
    return {"kit": KIT, "ports": [net], "rows": [[entry]]}


def supply_clamp(ports, resistor, capacitor, inverter_nmos, inverter_pmos, clamp):
    size = ("fingers", "w", "l")
    entry = {
        "name": "clamp",
        "primitive": "SupplyClamp",
        "resistor": dict(zip(("segments", "w", "l"), resistor)),
        "capacitor": dict(zip(("rows", "columns", "fingers", "w", "l"), capacitor)),
        "inverter": {"nmos": dict(zip(size, inverter_nmos)), "pmos": dict(zip(size, inverter_pmos))},
        "clamp": dict(zip(size, clamp)),
        "orientation": "R0",
        "nets": dict(zip(("VDD", "VSS"), ports)),
    }
    return {"kit": KIT, "ports": list(ports), "rows": [[entry]]}


# ring sizes, the lean candidate of the sizing study: inverters 1 and 2, inverter 3 (NMOS, PMOS) and M0
RING_HIGH = ((1, 0.5, 0.13), (2, 1.0, 0.13))
RING_LOW = ((1, 1.0, 4.0), (4, 4.0, 1.0))
M0 = (2, 8.0, 0.4)
# inverter 2's NMOS also sinks M0's current from node 4, and at 0.5 um node 3 stopped at 0.124 V at fast_hot
RING_DRIVER = ((1, 1.0, 0.13), RING_HIGH[1])

BLOCKS = {
    # ring inverters 1 and 2
    "inv_ring_high": inverter(("A", "Y", "VCCA", "VSS"), *RING_HIGH, nets=("A", "Y", "VCCA", "VSS")),
    # ring inverter 3: long channels, stronger PMOS
    "inv_ring_low": inverter(("A", "Y", "VCCA", "VSS"), *RING_LOW, nets=("A", "Y", "VCCA", "VSS")),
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
    # rppd at its narrowest, 5 um segments, for the clamps' RC
    "rppd_1seg": resistor(1, 0.5, 5.0),
    "rppd_8seg": resistor(8, 0.5, 5.0),
    # test mux switches with a one-finger select inverter
    "tgpair_f1": switch_pair((1, 1.0, 0.13), (1, 2.0, 0.13), (1, 1.0, 0.13), (1, 2.0, 0.13)),
    "tgpair_f4": switch_pair((4, 1.0, 0.13), (4, 2.0, 0.13), (1, 1.0, 0.13), (1, 2.0, 0.13)),
    # capacitor arrays for decoupling
    "moscap_2x2": moscap(("G", "B"), 2, 2, 2, 1.0, 1.0),
    "moscap_8x8": moscap(("G", "B"), 8, 8, 2, 1.0, 1.0),
    "mimcap_1x1": mimcap(("TOP", "BOTTOM"), 1, 1, 5.0, 5.0),
    "mimcap_3x3": mimcap(("TOP", "BOTTOM"), 3, 3, 5.0, 5.0),
    # candidates for C1 at node 4, about 50 fF each
    "c1_mos": moscap(("N4", "VSS"), 1, 2, 1, 1.8, 0.9),
    "c1_mim": mimcap(("N4", "VSS"), 1, 1, 5.75, 5.75),
    # pad ESD diodes, each array in its guard ring; eight fingers of 1 x 6.3 um give 116.8 um of perimeter
    "dant_f2": diodes("dantenna", ("PAD", "VSS"), 2, 1.0, 6.3, 0.5),
    "dant_f8": diodes("dantenna", ("PAD", "VSS"), 8, 1.0, 6.3, 0.5),
    "dpant_f2": diodes("dpantenna", ("PAD", "VCCB", "VSS"), 2, 1.0, 6.3, 0.5),
    "dpant_f8": diodes("dpantenna", ("PAD", "VCCB", "VSS"), 8, 1.0, 6.3, 0.5),
    # a lone substrate ring around a clear opening
    "ring_bare": guard_ring("ptap", "VSS", 5.0, 5.0, 0.5),
    # RC-triggered clamp, sized on the schematic: 2.06 MOhm of rppd and 0.62 pF of gate for about 1.3 us
    "supply_clamp": supply_clamp(("VDD", "VSS"), (40, 0.5, 100.0), (1, 2, 1, 5.0, 4.0),
                                 (1, 2.0, 0.13), (4, 20.0, 0.13), (80, 12.5, 0.13)),
}


def stage(name, a, y, nmos, pmos, supplies=("VDD", "VSS")):
    return {
        "name": name,
        "primitive": "Inverter",
        "nmos": dict(zip(("fingers", "w", "l"), nmos)),
        "pmos": dict(zip(("fingers", "w", "l"), pmos)),
        "orientation": "R0",
        "nets": {"A": a, "Y": y, "VDD": supplies[0], "VSS": supplies[1]},
    }


ROUTED = {
    # three inverters in one row
    "chain3": {"kit": KIT, "ports": ["A", "Y", "VDD", "VSS"], "nets": ["N1", "N2"],
               "rows": [{"entries": [stage("inv1", "A", "N1", (1, 1.0, 0.13), (1, 2.0, 0.13)),
                                     stage("inv2", "N1", "N2", (2, 1.0, 0.13), (2, 2.0, 0.13)),
                                     stage("inv3", "N2", "Y", (4, 1.0, 0.13), (4, 2.0, 0.13))],
                         "rails": {"bottom": "VSS", "top": "VDD"}}]},
    # two rows on one VDD rail: N2 joins the rows, and VSS joins the outer rails across both channels
    "rows2": {"kit": KIT, "ports": ["A", "Y", "VDD", "VSS"], "nets": ["N1", "N2", "N3"],
              "rows": [{"entries": [stage("inv1", "A", "N1", (1, 1.0, 0.13), (1, 2.0, 0.13)),
                                    stage("inv2", "N1", "N2", (2, 1.0, 0.13), (2, 2.0, 0.13))],
                        "rails": {"bottom": "VSS", "top": "VDD"}},
                       {"entries": [stage("inv3", "N2", "N3", (2, 1.0, 0.13), (2, 2.0, 0.13)),
                                    stage("inv4", "N3", "Y", (1, 1.0, 0.13), (1, 2.0, 0.13))],
                        "rails": {"bottom": "VDD", "top": "VSS"}, "flip": True}]},
    # the output inverter with a wide OUT and VSS
    "wide_net": {"kit": KIT, "ports": ["A", "OUT", "VCCB", "VSS"], "widths": {"OUT": 4.0, "VSS": 4.0},
                 "rows": [{"entries": [stage("inv", "A", "OUT", (48, 1.0, 0.13), (8, 1.0, 0.13), ("VCCB", "VSS"))],
                           "rails": {"bottom": "VSS", "top": "VCCB"}}]},
}
BLOCKS.update(ROUTED)


def source(name, d, g, s, b, size):
    return {"name": name, "primitive": "MosFingers", "kind": "pmos", **dict(zip(("fingers", "w", "l"), size)),
            "orientation": "MX", "nets": {"D": d, "G": g, "S": s, "B": b}}


# VCTRL decap: one cap_cmim plate, as wide as the ring's row, with the area of a 29.5 um square (1.31 pF)
VCTRL_DECAP = (17.3, 50.3)


def decap(name, top, bottom, w, l):
    return {"name": name, "primitive": "RoutedMimCap", "rows": 1, "columns": 1, "w": w, "l": l,
            "orientation": "R0", "nets": {"TOP": top, "BOTTOM": bottom}}


# ring oscillator: inverters 1 and 2 into node 3, M0 from node 3 into node 4, inverter 3 back to node 1,
# over its VCTRL decap on a shared VSS rail

BLOCKS["vcro"] = {
    "kit": KIT, "ports": ["VCCA", "VSS", "VCTRL", "N3"], "nets": ["N1", "N2", "N4"], "labels": ["N4"],
    "rows": [{"entries": [decap("cvctrl", "VCTRL", "VSS", *VCTRL_DECAP)], "rails": {"top": "VSS"}},
             {"entries": [stage("inv1", "N1", "N2", *RING_HIGH, ("VCCA", "VSS")),
                          stage("inv2", "N2", "N3", *RING_DRIVER, ("VCCA", "VSS")),
                          source("m0", "N4", "VCTRL", "N3", "VCCA", M0),
                          stage("inv3", "N4", "N1", *RING_LOW, ("VCCA", "VSS"))],
              "rails": {"bottom": "VSS", "top": "VCCA"}}]}

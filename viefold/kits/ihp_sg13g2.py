"""IHP SG13G2: the layers and rule values that the primitives draw to."""

from viefold.kit import Kit

# GDS layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
}

# um, named as in the kit's KLayout DRC deck
RULES = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c1": 0.05,
    "M2.d": 0.144,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "NW.b1": 1.8,
}

# thin-oxide MOS models and their smallest drawn sizes
MOS = {
    "nmos": {"model": "sg13_lv_nmos", "w_min": 0.15, "l_min": 0.13},
    "pmos": {"model": "sg13_lv_pmos", "w_min": 0.15, "l_min": 0.13},
}

# routing metals, bottom up, as the technology LEF names them
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

KIT = Kit(name="ihp-sg13g2", layers=LAYERS, rules=RULES, mos=MOS, grid=0.005, dbu=0.001, metals=METALS)

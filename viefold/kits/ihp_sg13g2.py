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
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "Recog.diode": (99, 31),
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
    "M1.e": 0.22,
    "M1.e_cr": 1.0,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c1": 0.05,
    "M2.d": 0.144,
    "M2.e": 0.24,
    "V2.a": 0.19,
    "V2.b": 0.22,
    "V2.b1": 0.29,
    "V2.c": 0.005,
    "V2.c1": 0.05,
    "M3.a": 0.20,
    "M3.b": 0.21,
    "M3.c": 0.005,
    "M3.c1": 0.05,
    "M3.d": 0.144,
    "M3.e": 0.24,
    "V3.a": 0.19,
    "V3.b": 0.22,
    "V3.c1": 0.05,
    "M4.c1": 0.05,
    "M4.e": 0.24,
    "V4.a": 0.19,
    "V4.b": 0.22,
    "V4.c1": 0.05,
    "M5.c1": 0.05,
    "M5.e": 0.24,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "NW.c": 0.31,
    "NW.b": 0.62,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "NW.b1": 1.8,
    "TV1.a": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    # the deck's rule table spells the MIM rules Mim_*, and its reports MIM.*
    "Mim.a": 1.14,
    "Mim.b": 0.60,
    "Mim.c": 0.60,
    "Mim.d": 0.36,
    "Mim.f": 1.3,
    "Mim.g": 5625.0,
    "pSD.b": 0.31,
    "Sal.c": 0.20,
    "EXTB.b": 0.31,
    "EXTB.c": 0.31,
    "Sal.b": 0.42,
    "TM1.b": 1.64,
    "Rppd.a": 0.50,
    "Rppd.b": 0.18,
    "Rppd.c": 0.20,
    "Rppd.d": 0.18,
    "Rppd.e": 0.50,
    "Act.e": 0.15,
    "Cnt.b1": 0.20,
    "V1.b1": 0.29,
    "pSD.a": 0.31,
    "pSD.l": 0.25,
    "LU.a": 20.0,
    "LU.b": 20.0,
}

# thin-oxide MOS models and their smallest drawn sizes
# The square-law numbers serve hand estimates. vth (V) and idsat (A per um of width, at 1.2 V on gate and
# drain) are the targets for the 10 x 0.13 um devices in the SG13G2 Process Specification, Rev. 1.2,
# sections 2.1 (NMOS) and 2.2 (PMOS). tox (m) and nsub (m^-3) are toxo and nsubo of the kit's model
# cards sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp, for the body factor.
MOS = {
    "nmos": {"model": "sg13_lv_nmos", "w_min": 0.15, "l_min": 0.13,
             "square_law": {"vth": 0.50, "idsat": 480e-6, "length": 0.13, "vdd": 1.2,
                            "tox": 2.2404e-9, "nsub": 1.0483e23}},
    "pmos": {"model": "sg13_lv_pmos", "w_min": 0.15, "l_min": 0.13,
             "square_law": {"vth": -0.47, "idsat": -215e-6, "length": 0.13, "vdd": 1.2,
                            "tox": 1.9704e-9, "nsub": 4.6011e23}},
}

# Poly resistors. sheet (ohm/sq), width_delta (um, added to the drawn width) and head (ohm um, the
# metal-to-body resistance at each end, divided by the width) are the targets of the SG13G2 Process
# Specification, Rev. 1.2, section 2.8 (Rppd), and agree with the kit's ngspice model of rppd at tt.
PASSIVES = {
    "rppd": {"model": "rppd", "sheet": 260.0, "width_delta": 0.006, "head": 35.0},
    # MIM capacitor: CJ (cap_carea of the cap_typ corner, F/um2) and CJSW (F/um) of the kit's ngspice
    # model cmim_core, and the Vmim space (um) of the kit's cmim PCell, which is wider than TV1.b
    "cap_cmim": {"model": "cap_cmim", "area": 1.5e-15, "perimeter": 40e-18, "via_space": 0.84},
    # MOS capacitor: toxo (m, with the mos_tt factor of 1) and epsroxo of the model card sg13g2_lv_nmos_psp
    "sg13_lv_nmos": {"model": "sg13_lv_nmos", "toxo": 2.2404e-9, "epsroxo": 3.9},
    # Antenna diodes: the smallest w and l (um) and the diode recognition layer's overlap of the active (um),
    # as dantenna_minW, dantenna_minL and dantenna_dov (and the dpantenna ones) in the technology table of
    # the kit's SG13_dev PCells. The ngspice models take w and l and derive area and perimeter from them.
    "dantenna": {"model": "dantenna", "w_min": 0.48, "l_min": 0.48, "recognition": 0.02},
    "dpantenna": {"model": "dpantenna", "w_min": 0.48, "l_min": 0.48, "recognition": 0.02},
}

# Guard rings: the largest contact pitch (um) that a ring may be given. It is the project's limit, not
# the kit's, and the guard-ring check reads it from here too.
RING_PITCH_MAX = 0.54

# neighbour spacing in a row: the rule for each pair of layers that can face each other
SPACINGS = {
    ("Activ", "Activ"): "Act.b",
    ("GatPoly", "GatPoly"): "Gat.b",
    ("GatPoly", "Activ"): "Gat.d",
    ("Cont", "Cont"): "Cnt.b",
    ("Metal1", "Metal1"): "M1.e",
    ("Via1", "Via1"): "V1.b",
    ("Metal2", "Metal2"): "M2.e",
    ("Via2", "Via2"): "V2.b",
    ("Metal3", "Metal3"): "M3.e",
    ("Metal4", "Metal4"): "M4.e",
    ("Metal5", "Metal5"): "M5.e",
    ("pSD", "pSD"): "pSD.b",
    ("pSD", "Activ"): "pSD.d",
    ("NWell", "NWell"): "NW.b1",
    ("NWell", "Activ"): "NW.d",
    ("SalBlock", "SalBlock"): "Sal.b",
    ("EXTBlock", "EXTBlock"): "EXTB.b",
    ("MIM", "MIM"): "Mim.b",
    ("TopMetal1", "TopMetal1"): "TM1.b",
}

# routing metals, bottom up, as the technology LEF names them
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

KIT = Kit(name="ihp-sg13g2", layers=LAYERS, rules=RULES, mos=MOS, passives=PASSIVES, grid=0.005, dbu=0.001,
          metals=METALS, ring_pitch_max=RING_PITCH_MAX, spacings=SPACINGS)

# Placement description that builds: every limit of the refused cases, just met

GOOD = {"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 2, "w": 1.0, "l": 0.13, "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}
MOS = {"kit": "ihp-sg13g2", "ports": ["D", "G", "S", "B"]}
MOSCAP = {"name": "cap", "primitive": "MosCapArray", "rows": 10, "columns": 10, "fingers": 10, "w": 0.3, "l": 0.13, "nets": {"G": "G", "B": "B"}}
MIM = {"name": "cap", "primitive": "MimCapArray", "rows": 64, "columns": 64, "w": 1.14, "l": 1.15, "nets": {"TOP": "TOP", "BOTTOM": "BOTTOM"}}
RESISTOR = {"name": "res", "primitive": "Resistor", "segments": 64, "w": 0.5, "l": 1000.0, "nets": {"PLUS": "PLUS", "MINUS": "MINUS", "B": "B"}}
DIODE = {"name": "diode", "primitive": "DiodeArray", "kind": "dantenna", "fingers": 1000, "w": 0.48, "l": 0.48, "pitch": 0.5, "nets": {"PAD": "PAD", "RING": "VSS", "SUB": "VSS"}}
RING = {"name": "ring", "primitive": "GuardRing", "kind": "ptap", "width": 1000.0, "height": 1000.0, "pitch": 0.5, "nets": {"RING": "RING"}}

BLOCKS = {
    "good": dict(MOS, rows=[[GOOD]]),
    "narrow": dict(MOS, rows=[[dict(GOOD, w=0.3)]]),
    "many": dict(MOS, rows=[[dict(GOOD, fingers=1000, w=0.3)]]),
    "wide": dict(MOS, rows=[[dict(GOOD, fingers=1, w=50.0)]]),
    "long": dict(MOS, rows=[[dict(GOOD, l=10.0)]]),
    "wide_net": dict(MOS, widths={"D": 10.0}, rows=[[GOOD]]),
    "tracks": dict(MOS, tracks=64, rows=[[GOOD]]),
    "gates": {"kit": "ihp-sg13g2", "ports": ["G", "B"], "rows": [[MOSCAP]]},
    "mim": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[MIM]]},
    "mim_area": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[dict(MIM, rows=4, columns=5, w=50.0, l=100.0)]]},
    "resistor": {"kit": "ihp-sg13g2", "ports": ["PLUS", "MINUS", "B"], "rows": [[RESISTOR]]},
    "resistor_wide": {"kit": "ihp-sg13g2", "ports": ["PLUS", "MINUS", "B"], "rows": [[dict(RESISTOR, segments=1, w=1000.0, l=0.5)]]},
    "moscap_tall": {"kit": "ihp-sg13g2", "ports": ["G", "B"], "rows": [[dict(MOSCAP, rows=64, columns=15, fingers=1)]]},
    "moscap_wide": {"kit": "ihp-sg13g2", "ports": ["G", "B"], "rows": [[dict(MOSCAP, rows=15, columns=64, fingers=1)]]},
    "mim_long": {"kit": "ihp-sg13g2", "ports": ["TOP", "BOTTOM"], "rows": [[dict(MIM, rows=1, columns=1, w=1000.0, l=1.3)]]},
    # a finger's ring is 0.42 um wider and longer than it, and reaches 1 mm first
    "diodes": {"kit": "ihp-sg13g2", "ports": ["PAD", "VSS"], "rows": [[DIODE]]},
    "diode_wide": {"kit": "ihp-sg13g2", "ports": ["PAD", "VSS"], "rows": [[dict(DIODE, fingers=1, w=999.58)]]},
    "diode_long": {"kit": "ihp-sg13g2", "ports": ["PAD", "VSS"], "rows": [[dict(DIODE, fingers=1, l=999.58)]]},
    "ring": {"kit": "ihp-sg13g2", "ports": ["RING"], "rows": [[RING]]},
}

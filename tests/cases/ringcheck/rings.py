"""Blocks that draw no, one and two ptap rings and one ntap ring, for the ring count."""

KIT = "ihp-sg13g2"


def ring(name, net, kind="ptap"):
    return {"name": name, "primitive": "GuardRing", "kind": kind, "width": 5.0, "height": 3.0, "pitch": 0.5,
            "nets": {"RING": net}}


BLOCKS = {
    "none": {"kit": KIT, "ports": ["D", "G", "S", "B"],
             "rows": [[{"name": "mos", "primitive": "MosFingers", "kind": "nmos", "fingers": 1, "w": 1.0, "l": 0.13,
                        "nets": {"D": "D", "G": "G", "S": "S", "B": "B"}}]]},
    "one": {"kit": KIT, "ports": ["VSS"], "rows": [[ring("ring", "VSS")]]},
    "two": {"kit": KIT, "ports": ["VSS", "SUB"], "rows": [[ring("left", "VSS"), ring("right", "SUB")]]},
    "ntap": {"kit": KIT, "ports": ["VCC"], "rows": [[ring("ring", "VCC", "ntap")]]},
}

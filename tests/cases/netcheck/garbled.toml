[library]
cells = ["inv_ring_high", "two_inv"
layout = "build/gds/{cell}.gds"

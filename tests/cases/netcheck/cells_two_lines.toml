# cells over two lines, which the old sed line read as no cell at all
[library]
cells = ["inv_ring_high",
         "two_inv"]
layout = "build/gds/{cell}.gds"
schematic = "ref/{cell}.spice"

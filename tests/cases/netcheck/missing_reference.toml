[library]
cells = ["only_netlist", "inv_ring_high"]

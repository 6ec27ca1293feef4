[library]
cells = ["inv_ring_high", "only_reference"]

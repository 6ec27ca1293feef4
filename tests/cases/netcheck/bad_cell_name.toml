[library]
cells = ["inv_ring_high", "../two_inv"]

[library]
cells = ["two_inv", "inv_ring_high"]

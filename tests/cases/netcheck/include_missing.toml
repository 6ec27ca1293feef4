include = "tests/cases/netcheck/no_such_file.toml"

[library]
cells = ["inv_ring_high", "two_inv"]

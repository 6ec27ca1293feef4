# two_inv comes from the included file, read from the project's root
include = "tests/cases/netcheck/included.toml"

[library]
cells = ["inv_ring_high"]

[[cell]]
name = "two_inv"
layout = "build/gds/two_inv.gds"

# two_inv takes the [library] layout, and no_layout has it taken away
[library]
cells = ["inv_ring_high"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "two_inv"

[[cell]]
name = "no_layout"
layout = ""

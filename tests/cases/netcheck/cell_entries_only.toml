# no [library] table: two_inv has its own layout, and no_layout none
[[cell]]
name = "two_inv"
layout = "build/gds/two_inv.gds"

[[cell]]
name = "no_layout"

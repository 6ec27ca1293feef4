[library]
cells = []
layout = "build/gds/{cell}.gds"

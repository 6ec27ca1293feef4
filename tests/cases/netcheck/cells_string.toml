# a lone string is a list of one
[library]
cells = "two_inv"

* mim_cell, damaged: a unit with a third node
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM SUB cap_cmim w=5u l=5u
.ends

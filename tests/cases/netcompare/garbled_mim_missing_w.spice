* mim_cell, damaged: a unit without w
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM cap_cmim l=5u
.ends

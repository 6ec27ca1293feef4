* mim_cell, one 10 x 10 um unit: same area, half the perimeter
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=10u l=10u
.ends

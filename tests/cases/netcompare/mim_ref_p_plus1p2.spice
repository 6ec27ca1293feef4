* mim_cell, units of 5.84 x 4.28 um: same area, perimeter 1.2 % large
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=5.84u l=4.28u
XC2 TOP BOTTOM cap_cmim w=5.84u l=4.28u
XC3 TOP BOTTOM cap_cmim w=5.84u l=4.28u
XC4 TOP BOTTOM cap_cmim w=5.84u l=4.28u
.ends

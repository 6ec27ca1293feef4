* mim_cell, units 4.94 um wide: area 1.2 % small
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=4.94u l=5u
XC2 TOP BOTTOM cap_cmim w=4.94u l=5u
XC3 TOP BOTTOM cap_cmim w=4.94u l=5u
XC4 TOP BOTTOM cap_cmim w=4.94u l=5u
.ends

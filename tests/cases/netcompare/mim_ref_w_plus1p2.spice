* mim_cell, units 5.06 um wide: area 1.2 % large
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=5.06u l=5u
XC2 TOP BOTTOM cap_cmim w=5.06u l=5u
XC3 TOP BOTTOM cap_cmim w=5.06u l=5u
XC4 TOP BOTTOM cap_cmim w=5.06u l=5u
.ends

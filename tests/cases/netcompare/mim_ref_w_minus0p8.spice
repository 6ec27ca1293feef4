* mim_cell, units 4.96 um wide: area 0.8 % small
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=4.96u l=5u
XC2 TOP BOTTOM cap_cmim w=4.96u l=5u
XC3 TOP BOTTOM cap_cmim w=4.96u l=5u
XC4 TOP BOTTOM cap_cmim w=4.96u l=5u
.ends

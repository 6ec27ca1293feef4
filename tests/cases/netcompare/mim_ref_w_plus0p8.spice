* mim_cell, units 5.04 um wide: area 0.8 % large
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=5.04u l=5u
XC2 TOP BOTTOM cap_cmim w=5.04u l=5u
XC3 TOP BOTTOM cap_cmim w=5.04u l=5u
XC4 TOP BOTTOM cap_cmim w=5.04u l=5u
.ends

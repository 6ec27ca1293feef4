* mim_cell, units of 5.6 x 4.465 um: same area, perimeter 0.65 % large
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=5.6u l=4.465u
XC2 TOP BOTTOM cap_cmim w=5.6u l=4.465u
XC3 TOP BOTTOM cap_cmim w=5.6u l=4.465u
XC4 TOP BOTTOM cap_cmim w=5.6u l=4.465u
.ends

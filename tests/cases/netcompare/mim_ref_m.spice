* mim_cell, one line with m=4
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=5u l=5u m=4
.ends

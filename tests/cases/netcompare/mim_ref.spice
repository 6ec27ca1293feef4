* mim_cell, four units written flat
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=5u l=5u
XC2 TOP BOTTOM cap_cmim w=5u l=5u
XC3 TOP BOTTOM cap_cmim w=5u l=5u
XC4 TOP BOTTOM cap_cmim w=5u l=5u
.ends

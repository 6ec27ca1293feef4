* mim_cell, one unit of four with its bottom plate first
.subckt mim_cell TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=5u l=5u
XC2 TOP BOTTOM cap_cmim w=5u l=5u
XC3 TOP BOTTOM cap_cmim w=5u l=5u
XC4 BOTTOM TOP cap_cmim w=5u l=5u
.ends

* mim_cell, every unit with its bottom plate first
.subckt mim_cell TOP BOTTOM
XC1 BOTTOM TOP cap_cmim w=5u l=5u
XC2 BOTTOM TOP cap_cmim w=5u l=5u
XC3 BOTTOM TOP cap_cmim w=5u l=5u
XC4 BOTTOM TOP cap_cmim w=5u l=5u
.ends

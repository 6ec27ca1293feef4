* mim_cell, as the netlister writes it: a 2 x 2 array of 5 x 5 um units, top plate first
.subckt mimcap_2x2_w5_l5 TOP BOTTOM
XC0_0 TOP BOTTOM cap_cmim w=5u l=5u
XC0_1 TOP BOTTOM cap_cmim w=5u l=5u
XC1_0 TOP BOTTOM cap_cmim w=5u l=5u
XC1_1 TOP BOTTOM cap_cmim w=5u l=5u
.ends
.subckt mim_cell TOP BOTTOM
Xcap TOP BOTTOM mimcap_2x2_w5_l5
.ends

* mimcap_1x1: one 5 x 5 um MIM capacitor, top plate first
.subckt mimcap_1x1 TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=5u l=5u
.ends

* mimcap_3x3: nine 5 x 5 um MIM capacitors in parallel, top plate first
.subckt mimcap_3x3 TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=5u l=5u
XC2 TOP BOTTOM cap_cmim w=5u l=5u
XC3 TOP BOTTOM cap_cmim w=5u l=5u
XC4 TOP BOTTOM cap_cmim w=5u l=5u
XC5 TOP BOTTOM cap_cmim w=5u l=5u
XC6 TOP BOTTOM cap_cmim w=5u l=5u
XC7 TOP BOTTOM cap_cmim w=5u l=5u
XC8 TOP BOTTOM cap_cmim w=5u l=5u
XC9 TOP BOTTOM cap_cmim w=5u l=5u
.ends

* c1_mim: C1 candidate, one 5.75 x 5.75 um MIM capacitor from node 4 (top plate) to VSS
.subckt c1_mim N4 VSS
XC1 N4 VSS cap_cmim w=5.75u l=5.75u
.ends

* wire resistance case: an M device line, which an extracted ladder does not hold
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
R2 OUT OUT__b 2
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
M2 OUT__b G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

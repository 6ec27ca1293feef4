* wire resistance case: 110 Tohm from a to b puts the condition number at 1.1e14, past the 1e14 guard
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
R2 OUT__a OUT__b 110t
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
Xfinger2 OUT__b G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

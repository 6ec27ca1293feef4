* wire resistance case: a capacitor value that is not a number
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
Cw0 OUT__a VSS 2ff3
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

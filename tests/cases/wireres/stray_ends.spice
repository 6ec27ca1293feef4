* wire resistance case: an .ends with no subcircuit open
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.ends

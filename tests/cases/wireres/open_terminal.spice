* wire resistance case: finger 2's drain has no resistor to the port
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
Xfinger2 OUT__b G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

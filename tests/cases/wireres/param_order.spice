* wire resistance case: a node after the parameters
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
Xfinger1 OUT__a G VSS sg13_lv_nmos w=1u l=0.13u VSS
.ends

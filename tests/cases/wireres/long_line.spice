* wire resistance case: a resistor line with a parameter after its value
.subckt ladder OUT G VSS
R1 OUT OUT__a 1 tc1=0.001
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

* wire resistance case: a resistor of -1 ohm
.subckt ladder OUT G VSS
R1 OUT OUT__a -1
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

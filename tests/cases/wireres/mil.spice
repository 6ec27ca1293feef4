* wire resistance case: 1mil, which SPICE reads as 25.4e-6
.subckt ladder OUT G VSS
R1 OUT OUT__a 1mil
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

* wire resistance case: a subcircuit inside another
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
.subckt inner A B
.ends inner
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

* wire resistance case: a call with parameters only
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
Xfinger1 w=1u l=0.13u
.ends

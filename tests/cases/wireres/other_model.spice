* wire resistance case: a call of a model that is not a kit device
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
Xfinger1 OUT__a G VSS VSS nfet w=1u l=0.13u
.ends

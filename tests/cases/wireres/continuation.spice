* wire resistance case: a '+' line after a comment
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos
* the parameters
+ w=1u l=0.13u
.ends

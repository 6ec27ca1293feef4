* wire resistance case: worst_first with its lines in the other order
.subckt ladder OUT G VSS
Xz VSS G OUT__z VSS sg13_lv_nmos w=1u l=0.13u
Xa OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
R3 OUT OUT__a 20
R2 OUT__z OUT__a 4
R1 OUT OUT__z 1
.ends

* wire resistance case: the ladder with its lines and devices in the other order
.subckt ladder OUT G VSS
Xfinger2 VSS G OUT__b VSS sg13_lv_nmos w=1u l=0.13u
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
R3 OUT OUT__b 4
R2 OUT__a OUT__b 2.0
R1 OUT OUT__a 1
.ends

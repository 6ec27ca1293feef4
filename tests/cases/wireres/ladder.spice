* wire resistance case: OUT to a is 1 ohm, a to b 2 ohm, OUT to b 4 ohm
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
R2 OUT__a OUT__b 2.0
R3 OUT OUT__b 4
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
Xfinger2 VSS G OUT__b VSS sg13_lv_nmos w=1u l=0.13u
.ends

* wire resistance case: sources 1 and 2 ohm from VSS, bulks 3 and 0.5 ohm, so the bulks would set both the worst and the least
.subckt ladder OUT G VSS
R1 VSS VSS__s1 1
R2 VSS VSS__b1 3
R3 VSS VSS__s2 2
R4 VSS VSS__b2 0.5
Xfinger1 OUT G VSS__s1 VSS__b1 sg13_lv_nmos w=1u l=0.13u
Xfinger2 OUT G VSS__s2 VSS__b2 sg13_lv_nmos w=1u l=0.13u
.ends

* wire resistance case: the worst terminal (Xa on OUT__a, 4 ohm) sorts first by name, the best (Xz, 0.96 ohm) last
.subckt ladder OUT G VSS
R1 OUT OUT__z 1
R2 OUT__z OUT__a 4
R3 OUT OUT__a 20
Xa OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
Xz VSS G OUT__z VSS sg13_lv_nmos w=1u l=0.13u
.ends

* wire resistance case: the ladder with its values in units and scales: 1000mohm, 2ohm and 0.004k
.subckt ladder OUT G VSS
R1 OUT OUT__a 1000mohm
R2 OUT__a OUT__b 2ohm
R3 OUT OUT__b 0.004k
Cw0 OUT__a VSS 1.5fF
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u w=1u l=0.13u
Xfinger2 VSS G OUT__b VSS sg13_lv_nmos w=1u l=0.13u
.ends

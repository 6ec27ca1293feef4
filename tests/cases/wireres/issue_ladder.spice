* wire resistance case: a garbled line, an M device line and no .ends, which once gave r_out_max_ohm = 3 and exit 0
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
R2 OUT__a OUT__b 2
 this line is garbled
M2 OUT__b G VSS VSS sg13_lv_nmos w=1u l=0.13u
Xfinger1 OUT__b G VSS VSS sg13_lv_nmos w=1u l=0.13u

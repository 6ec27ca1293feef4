* wire resistance case: two_cells with the other cell first
.subckt other OUT G VSS
R1 OUT OUT__a 100
R2 OUT OUT__b 0.01
Xfinger3 OUT__c G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
R2 OUT__a OUT__b 2.0
R3 OUT OUT__b 4
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos w=1u l=0.13u
Xfinger2 VSS G OUT__b VSS sg13_lv_nmos w=1u l=0.13u
.ends ladder

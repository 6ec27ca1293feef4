* wire resistance case: the ladder with its lines continued, parameters spaced and an .end, after which nothing is read
.subckt ladder
+ OUT G VSS
R1 OUT OUT__a
+ 1
R2 OUT__a OUT__b 2.0
R3 OUT OUT__b 4
Xfinger1 OUT__a G VSS VSS sg13_lv_nmos
+ w = 1u l = 0.13u
Xfinger2 VSS G OUT__b VSS sg13_lv_nmos w=1u l=0.13u
.ends ladder
.end
this line is not read

* two_inv: two identical inverters, so their nets are symmetric
.subckt two_inv A1 Y1 A2 Y2 VDD VSS
XN1 Y1 A1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP1 Y1 A1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XN2 Y2 A2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP2 Y2 A2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends

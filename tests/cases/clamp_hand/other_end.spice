* an NMOS from the supply to an inner net is no clamp finger
.subckt supply_clamp VDD VSS
XMC1 VDD GATE VSS VSS sg13_lv_nmos w=25u l=0.13u ng=2
XMC2 VDD GATE MID VSS sg13_lv_nmos w=25u l=0.13u ng=2
.ends

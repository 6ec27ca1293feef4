* the second finger's line has lost its model name
.subckt supply_clamp VDD VSS
XMC1 VDD GATE VSS VSS sg13_lv_nmos w=25u l=0.13u ng=2
XMC2 VDD GATE VSS VSS w=25u l=0.13u ng=2
.ends

* clamp fingers of two lengths
.subckt supply_clamp VDD VSS
XMC1 VDD GATE VSS VSS sg13_lv_nmos w=12.5u l=0.13u ng=1
XMC2 VDD GATE VSS VSS sg13_lv_nmos w=12.5u l=0.18u ng=1
.ends

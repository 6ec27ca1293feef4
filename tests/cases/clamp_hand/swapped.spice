* two clamp fingers, the second written with its source on the supply
.subckt supply_clamp VDD VSS
XMN GATE RC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMC1 VDD GATE VSS VSS sg13_lv_nmos w=25u l=0.13u ng=2
XMC2 VSS GATE VDD VSS sg13_lv_nmos w=25u l=0.13u ng=2
.ends

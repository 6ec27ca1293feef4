* clamp width that is no number
.subckt supply_clamp VDD VSS
XMC VDD GATE VSS VSS sg13_lv_nmos w=wide l=0.13u ng=72
.ends

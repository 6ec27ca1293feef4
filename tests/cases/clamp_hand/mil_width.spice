* clamp width in mil, 1 mil being 25.4 um
.subckt supply_clamp VDD VSS
XMC VDD GATE VSS VSS sg13_lv_nmos w=2mil l=0.13u ng=4
.ends

* a netlist without supply_clamp
.subckt clamp VDD VSS
XMC VDD GATE VSS VSS sg13_lv_nmos w=900u l=0.13u ng=72
.ends

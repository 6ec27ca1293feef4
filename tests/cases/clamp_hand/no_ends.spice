* subcircuit cut short
.subckt supply_clamp VDD VSS
XMC VDD GATE VSS VSS sg13_lv_nmos w=900u l=0.13u ng=72

* an NMOS from the supply with its gate on ground is no clamp finger
.subckt supply_clamp VDD VSS
XMC VDD VSS VSS VSS sg13_lv_nmos w=900u l=0.13u ng=72
.ends

* clamp fingers multiplied with m=
.subckt supply_clamp VDD VSS
XMN GATE RC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMC VDD GATE VSS VSS sg13_lv_nmos w=12.5u l=0.13u ng=1 m=72
.ends

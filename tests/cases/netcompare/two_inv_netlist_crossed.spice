* two_inv, wired wrong: A1 drives Y2 and A2 drives Y1
* (the same graph as two_inv; only the port names tell them apart)
.subckt inv I O VDD VSS
XN O I VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP O I VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends
.subckt two_inv A1 Y1 A2 Y2 VDD VSS
XI1 A1 Y2 VDD VSS inv
XI2 A2 Y1 VDD VSS inv
.ends

* c1_mos: C1 candidate, two NMOS gate capacitors of 1.8/0.9 um between node 4 and VSS
.subckt c1_mos N4 VSS
XM1 VSS N4 VSS VSS sg13_lv_nmos w=1.8u l=0.9u ng=1
XM2 VSS N4 VSS VSS sg13_lv_nmos w=1.8u l=0.9u ng=1
.ends

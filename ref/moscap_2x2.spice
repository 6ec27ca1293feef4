* moscap_2x2: four NMOS gate capacitors of two 1/1 um fingers, source, drain and body on B
.subckt moscap_2x2 G B
XM1 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM2 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM3 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM4 B G B B sg13_lv_nmos w=2u l=1u ng=2
.ends

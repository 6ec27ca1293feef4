* nmos_f4: four fingers, body tap apart from the source
.subckt nmos_f4 D G S B
XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=4
.ends

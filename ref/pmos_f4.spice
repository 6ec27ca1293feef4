* pmos_f4: four fingers, well tap apart from the source
.subckt pmos_f4 D G S B
XM1 D G S B sg13_lv_pmos w=8u l=0.13u ng=4
.ends

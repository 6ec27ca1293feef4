* inv_x4: sweep inverter, 4 finger(s) each side
.subckt inv_x4 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMP Y A VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
.ends

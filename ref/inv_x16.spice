* inv_x16: sweep inverter, 16 finger(s) each side
.subckt inv_x16 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=16u l=0.13u ng=16
XMP Y A VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16
.ends

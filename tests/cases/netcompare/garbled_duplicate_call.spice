* inv_ring_high, damaged: two devices of one name
.subckt inv_ring_high A Y VCCA VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN Y A VCCA VCCA sg13_lv_pmos w=4u l=0.13u ng=2
.ends

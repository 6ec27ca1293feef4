* inv_ring_high, port VCCA renamed VDD
.subckt inv_ring_high A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends

* inv_ring_high, PMOS 0.8 % narrow
.subckt inv_ring_high A Y VCCA VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP Y A VCCA VCCA sg13_lv_pmos w=3.968u l=0.13u ng=2
.ends

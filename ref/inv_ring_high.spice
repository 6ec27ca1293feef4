* inv_ring_high: ring inverters 1 and 2, weak NMOS and strong PMOS
.subckt inv_ring_high A Y VCCA VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP Y A VCCA VCCA sg13_lv_pmos w=30u l=0.13u ng=10
.ends

* inv_ring_high, PMOS given as m=2 of w=2u
.subckt inv_ring_high A Y VCCA VSS
XMN Y A VSS VSS sg13_lv_nmos w=500n l=130n ng=1
XMP VCCA A Y VCCA sg13_lv_pmos w=2u l=0.13u ng=1 m=2
.ends

* inv_ring_high: ring inverters 1 and 2, NMOS 0.5 um and PMOS two fingers of 1 um
.subckt inv_ring_high A Y VCCA VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP Y A VCCA VCCA sg13_lv_pmos w=2u l=0.13u ng=2
.ends

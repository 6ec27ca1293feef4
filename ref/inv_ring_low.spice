* inv_ring_low: ring inverter 3, long channels
.subckt inv_ring_low A Y VCCA VSS
XMN Y A VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMP Y A VCCA VCCA sg13_lv_pmos w=14u l=4u ng=7
.ends

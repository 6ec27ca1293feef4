* the NMOS calls a model that the kit does not have
.subckt inv_ring_low A Y VCCA VSS
XMN Y A VSS VSS sg13_lv_nmoss w=1u l=4u ng=1
XMP Y A VCCA VCCA sg13_lv_pmos w=16u l=1u ng=4
.ends

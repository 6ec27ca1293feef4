* inv_ring_high, damaged: a backslash in a device name, which klayout reads as an escape
.subckt inv_ring_high A Y VCCA VSS
XM\N Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP Y A VCCA VCCA sg13_lv_pmos w=4u l=0.13u ng=2
.ends

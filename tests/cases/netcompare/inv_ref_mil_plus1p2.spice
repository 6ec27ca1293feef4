* inv_ring_high, PMOS width in mil and 1.2 % wide: 0.15937mil = 4.048u
.subckt inv_ring_high A Y VCCA VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13um ng=1
XMP Y A VCCA VCCA sg13_lv_pmos w=0.15937mil l=0.13um ng=2
.ends

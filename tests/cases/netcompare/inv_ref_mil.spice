* inv_ring_high, with the PMOS width in mil (1 mil = 25.4u) and the lengths in um
.subckt inv_ring_high A Y VCCA VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13um ng=1
XMP Y A VCCA VCCA sg13_lv_pmos w=0.15748mil l=0.13um ng=2
.ends

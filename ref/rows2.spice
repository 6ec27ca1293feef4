* rows2: four inverters in two rows on one VDD rail, N2 running from the lower row to the upper
.subckt rows2 A Y VDD VSS
XMN1 N1 A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 N1 A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP2 N2 N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN3 N3 N2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP3 N3 N2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN4 Y N3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP4 Y N3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends

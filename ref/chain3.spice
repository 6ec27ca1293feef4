* chain3: three inverters in one row, 1, 2 and 4 fingers, each output into the next input
.subckt chain3 A Y VDD VSS
XMN1 N1 A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 N1 A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMP2 N2 N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN3 Y N2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMP3 Y N2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
.ends

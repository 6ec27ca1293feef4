* inverter 1 as a call of a cell of our own, which hides its devices
.subckt vcro VCCA VSS VCTRL N3
XI1 N1 N2 VCCA VSS inv_x1
XM0a N4 VCTRL N3 VCCA sg13_lv_pmos w=8u l=0.4u ng=1
XM0b N4 VCTRL N3 VCCA sg13_lv_pmos w=8u l=0.4u ng=1
XMN3 N1 N4 VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMP3 N1 N4 VCCA VCCA sg13_lv_pmos w=16u l=1u ng=4
.ends

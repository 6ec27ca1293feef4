* a capacitor written with a parameter instead of its value
.subckt vcro VCCA VSS VCTRL N3
XMN1 N2 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 N2 N1 VCCA VCCA sg13_lv_pmos w=2u l=0.13u ng=2
XM0a N4 VCTRL N3 VCCA sg13_lv_pmos w=8u l=0.4u ng=1
XM0b N4 VCTRL N3 VCCA sg13_lv_pmos w=8u l=0.4u ng=1
XMN3 N1 N4 VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMP3 N1 N4 VCCA VCCA sg13_lv_pmos w=16u l=1u ng=4
C1 N4 VSS c=10f
.ends

* inv_out: output stage, 48 NMOS fingers of 1 um
.subckt inv_out A OUT VCCB VSS
XMN OUT A VSS VSS sg13_lv_nmos w=48u l=0.13u ng=48
XMP OUT A VCCB VCCB sg13_lv_pmos w=8u l=0.13u ng=8
.ends

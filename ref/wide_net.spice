* wide_net: the output inverter, 48 NMOS fingers of 1 um, with OUT and VSS routed wide
.subckt wide_net A OUT VCCB VSS
XMN OUT A VSS VSS sg13_lv_nmos w=48u l=0.13u ng=48
XMP OUT A VCCB VCCB sg13_lv_pmos w=8u l=0.13u ng=8
.ends

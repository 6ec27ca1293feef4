* tgpair_f4: 2:1 analog switch pair, four fingers a switch, SELB from a one-finger select inverter
.subckt tgpair_f4 IN0 IN1 OUT SEL VDD VSS
* select inverter
XMSN SELB SEL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSP SELB SEL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* IN0 to OUT while SEL is low
XMN0 OUT SELB IN0 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMP0 OUT SEL IN0 VDD sg13_lv_pmos w=8u l=0.13u ng=4
* IN1 to OUT while SEL is high
XMN1 OUT SEL IN1 VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMP1 OUT SELB IN1 VDD sg13_lv_pmos w=8u l=0.13u ng=4
.ends

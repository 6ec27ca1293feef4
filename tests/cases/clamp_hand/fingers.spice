* clamp written finger by finger, with an inverter and a capacitor that the hand check must pass over
.subckt supply_clamp VDD VSS
XR1 VDD RC VSS rppd w=0.5u l=100u
XC1 VSS RC VSS VSS sg13_lv_nmos w=5u l=4u ng=1
XMN GATE RC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP GATE RC VDD VDD sg13_lv_pmos w=80u l=0.13u ng=4
XMC1 VDD GATE VSS VSS sg13_lv_nmos w=12.5u l=0.13u ng=1
XMC2 VDD GATE VSS VSS sg13_lv_nmos
+ w=12.5u l=0.13u ng=1
XMC3 VDD GATE VSS VSS sg13_lv_nmos w = 25u l = 130n ng=2
.ends

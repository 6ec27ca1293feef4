* inverter and capacitor only
.subckt supply_clamp VDD VSS
XC1 VSS RC VSS VSS sg13_lv_nmos w=5u l=4u ng=1
XMN GATE RC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP GATE RC VDD VDD sg13_lv_pmos w=80u l=0.13u ng=4
.ends

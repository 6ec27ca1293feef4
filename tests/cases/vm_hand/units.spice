* inv_ring_low with its sizes in metres, in capitals and with units, as SPICE reads them
.subckt inv_ring_low A Y VCCA VSS
XMN Y A VSS VSS sg13_lv_nmos w=1um l=4e-6 ng=1
XMP Y A VCCA VCCA sg13_lv_pmos w=16E-6 l=1.0U ng=4.0
.ends

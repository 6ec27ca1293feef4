* vcro: current-starved ring, inverters 1 and 2 into node 3 (inverter 2 with the wider NMOS), M0 from node 3 into node 4 with its well on VCCA,
* inverter 3 from node 4 back to node 1, and the VCTRL decap, top plate on VCTRL
.subckt vcro VCCA VSS VCTRL N3
XMN1 N2 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 N2 N1 VCCA VCCA sg13_lv_pmos w=2u l=0.13u ng=2
XMN2 N3 N2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 N3 N2 VCCA VCCA sg13_lv_pmos w=2u l=0.13u ng=2
XM0 N4 VCTRL N3 VCCA sg13_lv_pmos w=16u l=0.4u ng=2
XMN3 N1 N4 VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMP3 N1 N4 VCCA VCCA sg13_lv_pmos w=16u l=1u ng=4
XC1 VCTRL VSS cap_cmim w=17.3u l=50.3u
.ends

* vcro as an extraction writes it: one line per finger, net pieces, a wire resistor and parasitic capacitors
.subckt vcro VCCA VSS VCTRL N3
X0 n2 n1 VSS VSS sg13_lv_nmos ad=0.19p pd=1.76u as=0.19p ps=1.76u w=0.5u l=0.13u pre_layout=0
X1 n2 n1 VCCA VCCA sg13_lv_pmos ad=0.19p pd=1.38u as=0.38p ps=2.76u w=1u l=0.13u pre_layout=0
X2 VCCA n1 n2 VCCA sg13_lv_pmos ad=0.38p pd=2.76u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 N3 VCTRL n4__1 VCCA sg13_lv_pmos ad=3.04p pd=16.76u as=1.52p ps=8.38u w=8u l=0.4u pre_layout=0
X4 n4__2 VCTRL N3 VCCA sg13_lv_pmos ad=1.52p pd=8.38u as=3.04p ps=16.76u
+ w=8u l=0.4u pre_layout=0
X5 VCTRL VSS cap_cmim l=50.3u w=17.3u
X6 n1 n4 VCCA VCCA sg13_lv_pmos w=4u l=1u
X7 VCCA n4 n1 VCCA sg13_lv_pmos w=4u l=1u
X8 n1 n4 VSS VSS sg13_lv_nmos w=1u l=4u
X10 n1 n4 VCCA VCCA sg13_lv_pmos w = 8u l = 1000n ng = 2
X13 N3 n2 VSS VSS sg13_lv_nmos w=1u l=0.13u
R0 n4__1 n4__2 12.5
Cw0 N3 VCCA 1.16712e-15
Cw1 n4 VSS 0.2f
.ends vcro

* vcro sizing ring: inverters 1 to 3, M0 and C1 on kit devices, schematic only
* setup.spice in the run folder holds the corner's model libraries, .temp and the sizes
* mm_ok of 0 takes a device out of a mismatch sample
.include setup.spice

* one VCCA source for each part of the ring, so that the energy can be split
Vcca1 vcca1 0 {vdd}
Vcca2 vcca2 0 {vdd}
Vcca3 vcca3 0 {vdd}
Vwell vwell 0 {vdd}
Vccb vccb 0 {vdd}
Vctrl vctrl 0 {vctrl}

* inverters 1 and 2
XN1 n2 n1 0 0 sg13_lv_nmos w={high_n_f*high_n_w*1u} l={high_n_l*1u} ng={high_n_f} mm_ok={mm_high}
XP1 n2 n1 vcca1 vcca1 sg13_lv_pmos w={high_p_f*high_p_w*1u} l={high_p_l*1u} ng={high_p_f} mm_ok={mm_high}
XN2 n3 n2 0 0 sg13_lv_nmos w={high_n_f*high_n_w*1u} l={high_n_l*1u} ng={high_n_f} mm_ok={mm_high}
XP2 n3 n2 vcca2 vcca2 sg13_lv_pmos w={high_p_f*high_p_w*1u} l={high_p_l*1u} ng={high_p_f} mm_ok={mm_high}

* M0 from node 3 into node 4, NWell on VCCA
XM0 n3 vctrl n4 vwell sg13_lv_pmos w={m0_f*m0_w*1u} l={m0_l*1u} ng={m0_f} mm_ok={mm_m0}

* inverter 3
XN3 n1 n4 0 0 sg13_lv_nmos w={low_n_f*low_n_w*1u} l={low_n_l*1u} ng={low_n_f} mm_ok={mm_low_n}
XP3 n1 n4 vcca3 vcca3 sg13_lv_pmos w={low_p_f*low_p_w*1u} l={low_p_l*1u} ng={low_p_f} mm_ok={mm_low_p}

* C1 as drawn by c1_mos or c1_mim
.if (c1_mos == 1)
XC1a 0 n4 0 0 sg13_lv_nmos w=1.8u l=0.9u ng=1
XC1b 0 n4 0 0 sg13_lv_nmos w=1.8u l=0.9u ng=1
.endif
.if (c1_mim == 1)
XC1 n4 0 cap_cmim w=5.75u l=5.75u
.endif

* load on node 3: a regenerating inverter and the test buffer input, both on VCCB
XNR n3r n3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPR n3r n3 vccb vccb sg13_lv_pmos w=2u l=0.13u ng=1
XNT n3t n3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPT n3t n3 vccb vccb sg13_lv_pmos w=2u l=0.13u ng=1

* start away from the balance point
.ic v(n4)=0

.csparam tstop={tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 5p $&tstop 0 5p
wrdata ring.txt v(n1) v(n3) v(n4) i(vcca1) i(vcca2) i(vcca3) i(vwell)
.endc
.end

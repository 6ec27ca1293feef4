* inv_ring_high, as the netlister writes it: primitives, then the top cell
.subckt mos_n_w0p5_l0p13_f1 D G S B
XM0 D G S B sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends mos_n_w0p5_l0p13_f1
.subckt mos_p_w1_l0p13_f1 D G S B
XM0 D G S B sg13_lv_pmos w=1u l=0.13u ng=1
.ends mos_p_w1_l0p13_f1
* two fingers in one primitive, each 1u: w=2u total
.subckt mos_p_w2_l0p13_f2 D G S B
XM0 D G S B sg13_lv_pmos w=2u l=0.13u ng=2
.ends mos_p_w2_l0p13_f2
.subckt inv_ring_high A Y VCCA VSS
XN0 Y A VSS VSS mos_n_w0p5_l0p13_f1
XP0 Y A VCCA VCCA mos_p_w1_l0p13_f1
XP1 VCCA A Y VCCA
+ mos_p_w1_l0p13_f1
XP2 Y A VCCA VCCA mos_p_w2_l0p13_f2
.ends inv_ring_high

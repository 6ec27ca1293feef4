* diode_cell, as the netlister writes it: two dantenna and two dpantenna fingers of 1 x 6.3 um in their rings
.subckt ring_ptap_2p63x6p72_p0p5 RING
.ends
.subckt dantenna_f2_w1_l6p3_p0p5 PAD RING
XD1 RING PAD dantenna w=1u l=6.3u
XD2 RING PAD dantenna w=1u l=6.3u
Xtap1 RING ring_ptap_2p63x6p72_p0p5
.ends
.subckt ring_ntap_2p63x6p72_p0p5 RING
.ends
.subckt ring_ptap_4p19x8p28_p0p5 RING
.ends
.subckt dpantenna_f2_w1_l6p3_p0p5 PAD RING SUB
XD1 PAD RING dpantenna w=1u l=6.3u
XD2 PAD RING dpantenna w=1u l=6.3u
Xtap1 RING ring_ntap_2p63x6p72_p0p5
Xtap2 SUB ring_ptap_4p19x8p28_p0p5
.ends
.subckt diode_cell PAD VCCB VSS
Xn PAD VSS dantenna_f2_w1_l6p3_p0p5
Xp PAD VCCB VSS dpantenna_f2_w1_l6p3_p0p5
.ends

* diode_cell, the dantenna fingers 0.992 um wide, so their area is off by -0.8 %
.subckt diode_cell PAD VCCB VSS
XD1 VSS PAD dantenna w=0.992u l=6.3u
XD2 VSS PAD dantenna w=0.992u l=6.3u
XD3 PAD VCCB dpantenna w=1u l=6.3u
XD4 PAD VCCB dpantenna w=1u l=6.3u
.ends

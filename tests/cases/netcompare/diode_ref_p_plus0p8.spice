* diode_cell, dpantenna fingers of 0.98917 x 6.36897 um, the same area and a perimeter off by +0.8 %
.subckt diode_cell PAD VCCB VSS
XD1 VSS PAD dantenna w=1u l=6.3u
XD2 VSS PAD dantenna w=1u l=6.3u
XD3 PAD VCCB dpantenna w=0.98917u l=6.36897u
XD4 PAD VCCB dpantenna w=0.98917u l=6.36897u
.ends

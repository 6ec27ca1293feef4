* diode_cell, dpantenna fingers of 1.01686 x 6.19554 um, the same area and a perimeter off by -1.2 %
.subckt diode_cell PAD VCCB VSS
XD1 VSS PAD dantenna w=1u l=6.3u
XD2 VSS PAD dantenna w=1u l=6.3u
XD3 PAD VCCB dpantenna w=1.01686u l=6.19554u
XD4 PAD VCCB dpantenna w=1.01686u l=6.19554u
.ends

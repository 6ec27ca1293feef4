* diode_cell, dpantenna fingers of 1.0111 x 6.23083 um, the same area and a perimeter off by -0.8 %
.subckt diode_cell PAD VCCB VSS
XD1 VSS PAD dantenna w=1u l=6.3u
XD2 VSS PAD dantenna w=1u l=6.3u
XD3 PAD VCCB dpantenna w=1.0111u l=6.23083u
XD4 PAD VCCB dpantenna w=1.0111u l=6.23083u
.ends

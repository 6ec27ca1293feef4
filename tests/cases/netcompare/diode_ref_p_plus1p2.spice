* diode_cell, dpantenna fingers of 0.98379 x 6.40381 um, the same area and a perimeter off by +1.2 %
.subckt diode_cell PAD VCCB VSS
XD1 VSS PAD dantenna w=1u l=6.3u
XD2 VSS PAD dantenna w=1u l=6.3u
XD3 PAD VCCB dpantenna w=0.98379u l=6.40381u
XD4 PAD VCCB dpantenna w=0.98379u l=6.40381u
.ends

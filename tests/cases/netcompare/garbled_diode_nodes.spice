* diode_cell, a dpantenna finger with three nodes
.subckt diode_cell PAD VCCB VSS
XD1 VSS PAD dantenna w=1u l=6.3u
XD2 VSS PAD dantenna w=1u l=6.3u
XD3 PAD VCCB dpantenna w=1u l=6.3u
XD4 PAD VCCB VSS dpantenna w=1u l=6.3u
.ends

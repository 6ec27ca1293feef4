* diode_cell, the dantenna fingers written cathode first
.subckt diode_cell PAD VCCB VSS
XD1 PAD VSS dantenna w=1u l=6.3u
XD2 PAD VSS dantenna w=1u l=6.3u
XD3 PAD VCCB dpantenna w=1u l=6.3u
XD4 PAD VCCB dpantenna w=1u l=6.3u
.ends

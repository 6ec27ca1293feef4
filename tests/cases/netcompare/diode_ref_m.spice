* diode_cell, each polarity as one finger with m=2
.subckt diode_cell PAD VCCB VSS
XD1 VSS PAD dantenna w=1u l=6.3u m=2
XD2 PAD VCCB dpantenna w=1u l=6.3u m=2
.ends

* rppd_8seg: eight rppd segments of 0.5 x 5 um in series, body on the substrate tap B
.subckt rppd_8seg PLUS MINUS B
XR1 PLUS R1 B rppd w=0.5u l=5u
XR2 R1 R2 B rppd w=0.5u l=5u
XR3 R2 R3 B rppd w=0.5u l=5u
XR4 R3 R4 B rppd w=0.5u l=5u
XR5 R4 R5 B rppd w=0.5u l=5u
XR6 R5 R6 B rppd w=0.5u l=5u
XR7 R6 R7 B rppd w=0.5u l=5u
XR8 R7 MINUS B rppd w=0.5u l=5u
.ends

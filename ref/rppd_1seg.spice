* rppd_1seg: one rppd segment, 0.5 um wide and 5 um long, body on the substrate tap B
.subckt rppd_1seg PLUS MINUS B
XR1 PLUS MINUS B rppd w=0.5u l=5u
.ends

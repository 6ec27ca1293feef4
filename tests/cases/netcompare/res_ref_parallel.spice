* res_cell, two 0.5 x 20 um segments in parallel
.subckt res_cell A B SUB
XR1 A B SUB rppd w=0.5u l=20u
XR2 A B SUB rppd w=0.5u l=20u
.ends

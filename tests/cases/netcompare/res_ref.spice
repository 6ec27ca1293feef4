* res_cell, one straight segment of 0.5 x 10 um
.subckt res_cell A B SUB
XR1 A B SUB rppd w=0.5u l=10u
.ends

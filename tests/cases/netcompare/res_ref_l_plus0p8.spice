* res_cell, 10.08 um long: 0.8 % more squares
.subckt res_cell A B SUB
XR1 A B SUB rppd w=0.5u l=10.08u
.ends

* res_cell, 10.12 um long: 1.2 % more squares
.subckt res_cell A B SUB
XR1 A B SUB rppd w=0.5u l=10.12u
.ends

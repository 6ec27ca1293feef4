* res_cell, 9.88 um long: 1.2 % fewer squares
.subckt res_cell A B SUB
XR1 A B SUB rppd w=0.5u l=9.88u
.ends

* res_cell, damaged: a negative number of bends
.subckt res_cell A B SUB
XR1 A B SUB rppd w=0.5u l=10u b=-1
.ends

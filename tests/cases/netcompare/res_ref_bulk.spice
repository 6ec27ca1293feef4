* res_cell, one segment with its body on B
.subckt res_cell A B SUB
XR1 A B B rppd w=0.5u l=10u
.ends

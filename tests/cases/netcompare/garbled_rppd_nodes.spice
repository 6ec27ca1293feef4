* res_cell, damaged: a segment without its body node
.subckt res_cell A B SUB
XR1 A B rppd w=0.5u l=10u
.ends

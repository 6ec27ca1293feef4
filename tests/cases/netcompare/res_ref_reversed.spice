* res_cell, the two segments written from B to A
.subckt res_cell A B SUB
XR1 B mid SUB rppd w=0.5u l=5u
XR2 mid A SUB rppd w=0.5u l=5u
.ends

* res_cell, damaged: a segment without w
.subckt res_cell A B SUB
XR1 A B SUB rppd l=10u
.ends

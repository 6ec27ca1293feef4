* res_cell: two rppd segments of 0.5 x 5 um in series, the way a folded resistor is written
.subckt rppd_seg A B SUB
XR0 A B SUB rppd w=0.5u l=5u
.ends
.subckt res_cell A B SUB
XS0 A mid SUB rppd_seg
XS1 mid B SUB rppd_seg
.ends

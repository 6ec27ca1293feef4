* wire resistance case: a byte that is not UTF-8
.subckt ladder OUT G VSS
R1 OUT OUT__a 1 ÿ
.ends

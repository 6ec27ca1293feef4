* wire resistance case: the subcircuit holds resistors only
.subckt ladder OUT G VSS
R1 OUT OUT__a 1
.ends

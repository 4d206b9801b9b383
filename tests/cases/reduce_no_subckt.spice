* another cell's netlist
.subckt bias VDD VSS IBIAS VBP VBN VNW
Cw0 VBN VSS 1e-15
.ends bias

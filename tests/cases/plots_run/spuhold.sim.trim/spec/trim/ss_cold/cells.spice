* The cells of bench trim
* bias, extracted by Magic
.subckt bias VDD VSS IBIAS VBP VBN VNW
.ends
* spuhold_core
.subckt spuhold_core VDD VSS
.ends

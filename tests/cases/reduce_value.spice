* spuhold_core with a capacitor value that is no number
.subckt spuhold_core VDD VSS H TRIM_B[0] TRIM_B[1]
Cw0 TRIM_B[0] TRIM_B[1] 2e-15
Cw1 TRIM_B[0] VSS 1.2fF
.ends spuhold_core

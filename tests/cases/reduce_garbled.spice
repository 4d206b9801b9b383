* spuhold_core with a capacitor line cut short
.subckt spuhold_core VDD VSS H TRIM_B[0] TRIM_B[1]
Cw0 TRIM_B[0] TRIM_B[1] 2e-15
Cw1 TRIM_B[0] VSS
Cw2 H VSS 5e-14
.ends spuhold_core

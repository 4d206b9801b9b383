* spuhold_core whose trim lines were renamed
.subckt spuhold_core VDD VSS H TRIM0 TRIM1
Cw0 TRIM0 TRIM1 2e-15
Cw1 H VSS 5e-14
.ends spuhold_core

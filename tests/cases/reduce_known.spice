* spuhold_core, a few nets of the extracted core
.subckt spuhold_core VDD VSS H VOUT TRIM_B[1]
+ TRIM_B[0]
X0 xbuffer_xstack_xunit[0]_sel TRIM_B[0] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 xbuffer_xstack_xunit[0]_gate xbuffer_xstack_xunit[0]_sel VBN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
Cw0 TRIM_B[0] TRIM_B[1] 2e-15
Cw1 TRIM_B[0] VSS 1e-15
Cw2 xbuffer_xstack_xunit[0]_sel TRIM_B[1] 5e-16
Cw3 H VOUT 1e-15
Cw4 TRIM_B[0] H 3e-16
Cw5 xbuffer_xstack_xunit[0]_gate xbuffer_xstack_xunit[0]_sel 2e-16
Cw6 VSS TRIM_B[1] 4e-15
Cw7 H VSS 5e-14
.ends spuhold_core

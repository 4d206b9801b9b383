* converter stand-in: switched capacitor DAC and switching logic

.subckt converter VDD VSS CLK VOUT

* late copy of the clock, 10 ns
Xdrive CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__buf_1
Xr_late clk_buf clk_rc VSS sky130_fd_pr__res_high_po_0p35 l=90
Xc_late clk_rc VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xlate clk_rc VSS VSS VDD VDD clk_late sky130_fd_sc_hd__buf_1

* DAC on VOUT from the late falling edge to the rising edge
* It connects only once the bottom plate is grounded again, so its kick cannot reach the sample.
Xconnect CLK clk_late VSS VSS VDD VDD connect sky130_fd_sc_hd__nor2_2

* DAC reset to the converter's threshold during track, after the connect switch opens
Xreset_d CLK VSS VSS VDD VDD clk_d sky130_fd_sc_hd__dlygate4sd3_1
Xreset clk_d VSS VSS VDD VDD reset sky130_fd_sc_hd__buf_2
Vthreshold threshold VSS 0.55

* switches and the 1 pF array
XMconnect VOUT connect dac VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreset dac reset threshold VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdac dac VSS sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8

* switching logic on the shared supply: 11 edges in track (the conversion),
* one at the sampling edge and 11 in hold; the pattern repeats every two cycles
Vlogic logic_in VSS PWL(
+ 0 0 0.0200u 0 0.0202u {vdd} 0.0600u {vdd} 0.0602u 0 0.1000u 0 0.1002u {vdd} 0.1400u {vdd}
+ 0.1402u 0 0.1800u 0 0.1802u {vdd} 0.2200u {vdd} 0.2202u 0 0.2600u 0 0.2602u {vdd} 0.3000u {vdd}
+ 0.3002u 0 0.3400u 0 0.3402u {vdd} 0.3800u {vdd} 0.3802u 0 0.4200u 0 0.4202u {vdd} 0.5005u {vdd}
+ 0.5007u 0 0.5400u 0 0.5402u {vdd} 0.5800u {vdd} 0.5802u 0 0.6200u 0 0.6202u {vdd} 0.6600u {vdd}
+ 0.6602u 0 0.7000u 0 0.7002u {vdd} 0.7400u {vdd} 0.7402u 0 0.7800u 0 0.7802u {vdd} 0.8200u {vdd}
+ 0.8202u 0 0.8600u 0 0.8602u {vdd} 0.9000u {vdd} 0.9002u 0 0.9400u 0 0.9402u {vdd} 1.0200u {vdd}
+ 1.0202u 0 1.0600u 0 1.0602u {vdd} 1.1000u {vdd} 1.1002u 0 1.1400u 0 1.1402u {vdd} 1.1800u {vdd}
+ 1.1802u 0 1.2200u 0 1.2202u {vdd} 1.2600u {vdd} 1.2602u 0 1.3000u 0 1.3002u {vdd} 1.3400u {vdd}
+ 1.3402u 0 1.3800u 0 1.3802u {vdd} 1.4200u {vdd} 1.4202u 0 1.5005u 0 1.5007u {vdd} 1.5400u {vdd}
+ 1.5402u 0 1.5800u 0 1.5802u {vdd} 1.6200u {vdd} 1.6202u 0 1.6600u 0 1.6602u {vdd} 1.7000u {vdd}
+ 1.7002u 0 1.7400u 0 1.7402u {vdd} 1.7800u {vdd} 1.7802u 0 1.8200u 0 1.8202u {vdd} 1.8600u {vdd}
+ 1.8602u 0 1.9000u 0 1.9002u {vdd} 1.9400u {vdd} 1.9402u 0 2u 0) r=0
Xlogic logic_in VSS VSS VDD VDD logic_out sky130_fd_sc_hd__clkbuf_4
Clogic logic_out VSS 0.5p

.ends converter

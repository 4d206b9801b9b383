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
Vlogic logic_in VSS PWL(0 0
+ 0.02u 0 0.0202u {vdd} 0.06u {vdd} 0.0602u 0 0.1u 0 0.1002u {vdd} 0.14u {vdd} 0.1402u 0
+ 0.18u 0 0.1802u {vdd} 0.22u {vdd} 0.2202u 0 0.26u 0 0.2602u {vdd} 0.3u {vdd} 0.3002u 0
+ 0.34u 0 0.3402u {vdd} 0.38u {vdd} 0.3802u 0 0.42u 0 0.4202u {vdd} 0.5005u {vdd} 0.5007u 0
+ 0.54u 0 0.5402u {vdd} 0.58u {vdd} 0.5802u 0 0.62u 0 0.6202u {vdd} 0.66u {vdd} 0.6602u 0
+ 0.7u 0 0.7002u {vdd} 0.74u {vdd} 0.7402u 0 0.78u 0 0.7802u {vdd} 0.82u {vdd} 0.8202u 0
+ 0.86u 0 0.8602u {vdd} 0.9u {vdd} 0.9002u 0 0.94u 0 0.9402u {vdd}
+ 1.02u {vdd} 1.02u 0 1.06u 0 1.06u {vdd} 1.1u {vdd} 1.1u 0 1.14u 0 1.14u {vdd}
+ 1.18u {vdd} 1.18u 0 1.22u 0 1.22u {vdd} 1.26u {vdd} 1.26u 0 1.3u 0 1.3u {vdd}
+ 1.34u {vdd} 1.34u 0 1.38u 0 1.38u {vdd} 1.42u {vdd} 1.42u 0 1.5u 0 1.501u {vdd}
+ 1.54u {vdd} 1.54u 0 1.58u 0 1.58u {vdd} 1.62u {vdd} 1.62u 0 1.66u 0 1.66u {vdd}
+ 1.7u {vdd} 1.7u 0 1.74u 0 1.74u {vdd} 1.78u {vdd} 1.78u 0 1.82u 0 1.82u {vdd}
+ 1.86u {vdd} 1.86u 0 1.9u 0 1.9u {vdd} 1.94u {vdd} 1.94u 0
+ 2u 0) r=0
Xlogic logic_in VSS VSS VDD VDD logic_out sky130_fd_sc_hd__clkbuf_4
Clogic logic_out VSS 0.5p

.ends converter

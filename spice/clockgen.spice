* clockgen

.subckt clockgen VDD VSS CLK CMP_EN TRK TRK_B BOT CMPCLK LCLK

* delay the clock for the bottom plate
Xd1 CLK VSS VSS VDD VDD clk_d1 sky130_fd_sc_hd__dlygate4sd3_1
Xd2 clk_d1 VSS VSS VDD VDD clk_d2 sky130_fd_sc_hd__dlygate4sd3_1
Xfall clk_d2 VSS VSS VDD VDD clk_fall sky130_fd_sc_hd__inv_1

* delay the clock further for the sampling switch
Xd3 clk_d2 VSS VSS VDD VDD clk_d3 sky130_fd_sc_hd__dlygate4sd3_1
Xd4 clk_d3 VSS VSS VDD VDD clk_d4 sky130_fd_sc_hd__dlygate4sd3_1
Xd5 clk_d4 VSS VSS VDD VDD clk_d5 sky130_fd_sc_hd__dlygate4sd3_1
Xd6 clk_d5 VSS VSS VDD VDD clk_d6 sky130_fd_sc_hd__dlygate4sd3_1

* slow copies of the clock, 6 ns and 20 ns
* Each RC stage stands in for a chain of 15 to 55 delay cells, which the macro's run time cannot afford.
Xdrv CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__buf_1
Xr6 clk_buf rc6 VSS sky130_fd_pr__res_high_po_0p35 l=60
Xc6 rc6 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xs6 rc6 VSS VSS VDD VDD slow6 sky130_fd_sc_hd__buf_1
Xr20 clk_buf rc20 VSS sky130_fd_pr__res_high_po_0p35 l=138
Xc20 rc20 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xs20 rc20 VSS VSS VDD VDD slow20 sky130_fd_sc_hd__buf_1

* bottom plate low from the logic clock edge until the 6 ns copy falls
Xbot clk_fall slow6 VSS VSS VDD VDD BOT sky130_fd_sc_hd__nand2_2

* logic clock after the bottom plate is grounded again
* The code and swap lines switch on this edge. Earlier, at the sampling edge, their kick on VIN
* and the buffer landed in the sample.
Xlate slow6 VSS VSS VDD VDD slow6_b sky130_fd_sc_hd__inv_1
Xlate1 slow6_b VSS VSS VDD VDD slow6_d1 sky130_fd_sc_hd__dlygate4sd3_1
Xlate2 slow6_d1 VSS VSS VDD VDD slow6_d2 sky130_fd_sc_hd__dlygate4sd3_1
Xlclk slow6_d2 VSS VSS VDD VDD LCLK sky130_fd_sc_hd__dlygate4sd3_1

* track ends with the delayed clock and restarts with the 20 ns copy
Xtrk clk_d6 slow20 VSS VSS VDD VDD TRK sky130_fd_sc_hd__and2_4
Xtrkb clk_d6 slow20 VSS VSS VDD VDD TRK_B sky130_fd_sc_hd__nand2_4

* comparator clock, evaluating from the rising clock
* The latch resets when the 20 ns copy falls, after the bottom plate is grounded again, so that its
* reset kick reaches the input while the sample is already held.
Xcmp CLK slow20 CMP_EN VSS VSS VDD VDD CMPCLK sky130_fd_sc_hd__o21a_2

.ends clockgen

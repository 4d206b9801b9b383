# spuhold_cal timing

# logic clock, 1 MHz
create_clock -name lclk -period 1000 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks lclk]

# DEC is latched at the rising CLK, about 493 ns after the logic clock edge
set_input_delay -clock lclk 500 [get_ports dec]

# The code, swap and flag lines must settle within 100 ns of the logic clock edge, long before
# the end of the hold phase in which they are judged.
set_output_delay -clock lclk 900 [all_outputs]

# reset is asynchronous and released through the two-flop synchronizer
set_input_delay -clock lclk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [all_inputs]

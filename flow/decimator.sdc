# Decimator constraints

current_design decimator

# Bit clock, 2.56 MHz
set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate cells and nets by 5% both ways
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# The bit leaves the output driver 4 to 15 ns after the falling edge of CLK,
# so it arrives between half and 60% of the period after the rising edge.
set_input_delay -clock clk -min [expr {0.5 * $period}] [get_ports din]
set_input_delay -clock clk -max [expr {0.6 * $period}] [get_ports din]

# Reset and words, a fifth of the period outside
set_input_delay -clock clk [expr {0.2 * $period}] [get_ports reset]
set_output_delay -clock clk [expr {0.2 * $period}] [get_ports {dout[*] dout_valid}]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {din reset}]
set_load 0.01 [all_outputs]

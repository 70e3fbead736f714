# rico_decim timing constraints

current_design rico_decim

# Clock at the modulator rate
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Take BIT at the macro's pin timing, 500 to 750 ns after the sampling edge
set_input_delay -max 750.0 -clock clk [get_ports bit]
set_input_delay -min 500.0 -clock clk [get_ports bit]

# Other inputs and outputs at 20 % of the period
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [get_ports {data[*] valid}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rdy comes from the modulator without a timed relation to clk and ends on the synchroniser
set_false_path -from [get_ports rdy]

# Derate by 5 % at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rb_cal at the 32.768 kHz filter clock
current_design rb_cal

set period 30517.578125
create_clock -name clk -period $period [get_ports clk]

# Inputs come from small drivers: rb_drv for cmp, the chip's own buffers for clk and rst_n
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# cmp leaves the latch within a few hundred ns of latch_clk, which rises just after a clock edge, and never
# before latch_clk has reached the latch.
set_input_delay -clock clk -max 500 [get_ports cmp]
set_input_delay -clock clk -min 2 [get_ports cmp]

# The chip's reset is asynchronous to clk, so its release can't be timed against clk here. Only the delay of
# the reset net itself is bounded, and its removal check is dropped.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 100 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Every output drives one rb_drv inverter and must settle within 100 ns of the clock edge.
set outputs [all_outputs]
set_load 0.005 $outputs
set_output_delay -clock clk -max [expr {$period - 100}] $outputs
set_output_delay -clock clk -min 0 $outputs

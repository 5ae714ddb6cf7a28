# rb_cal at the 32.768 kHz filter clock
current_design rb_cal

set period 30517.578125
create_clock -name clk -period $period [get_ports clk]

# Inputs come from small drivers: rb_drv for cmp, the chip's own buffers for clk, rst_n and sleep
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# cmp leaves the latch within a few hundred ns of latch_clk, which rises just after a clock edge, and never
# before latch_clk has reached the latch.
set_input_delay -clock clk -max 500 [get_ports cmp]
set_input_delay -clock clk -min 2 [get_ports cmp]

# The chip's reset and the sleep level are asynchronous to clk, so their changes can't be timed against clk here.
# Each enters through its own two-flop synchroniser. Only the delay of their nets is bounded, and the removal
# check of rst_n and the hold check of sleep are dropped.
set_input_delay -clock clk 0 [get_ports {rst_n sleep}]
set_max_delay -ignore_clock_latency 100 -from [get_ports {rst_n sleep}]
set_false_path -hold -from [get_ports {rst_n sleep}]

# Every output drives one rb_drv inverter and must settle within 100 ns of the clock edge.
set outputs [all_outputs]
set_load 0.005 $outputs
set_output_delay -clock clk -max [expr {$period - 100}] $outputs
set_output_delay -clock clk -min 0 $outputs

# fclk is timed as an output, not as a clock. Nothing in rb_cal runs on it, so a generated clock would time no
# more here and would meet the tree builder's traps with a clock mux and a divider. Its edges come from both
# edges of clk (through the clock gate and the multiplexer), from the gate flop on the falling edge and from the
# divider on the rising edge, so an output delay referred to the rising edge would misjudge half of them by half
# a period. Instead each edge must reach the port within 100 ns of the clk edge that launches it, the budget of
# every other output. The gate's own timing against clk is checked inside the kit's clock gate cell.
set_output_delay -clock clk -max 0 [get_ports fclk]
set_max_delay 100 -to [get_ports fclk]

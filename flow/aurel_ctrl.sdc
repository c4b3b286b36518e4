# aurel_ctrl on the 100 kHz chopping clock
create_clock -name clk -period 10000 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% on every cell and wire delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# aurel_clk and aurel_bias drive the inputs, and bias and pin gates load the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# bias_ok has no timing relation to CLK. Its release passes the synchroniser,
# and the counter flops hold their reset values until run rises two edges
# later, so we only bound the reset tree to a tenth of a period instead of
# timing recovery against the clock.
set_max_delay 1000 -from [get_ports bias_ok]

# boost and READY are read by analog blocks that settle over microseconds
set_max_delay 1000 -to [all_outputs]

current_design sequencer

set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {pd cmp}]
set_load 0.005 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 12 [current_design]

# the comparator's clock is gated from this macro's clk pin outside it, and its
# result arrives at most 15 ns after that edge at the slow corner
set_input_delay -clock clk -max 15.0 [get_ports cmp]
set_input_delay -clock clk -min 0.5 [get_ports cmp]

# controls that change on the falling edge must reach the drivers' gate buffers
# within 4.25 ns, which leaves the DAC the 27 ns from its control's port (26 ns
# after the 1 ns control ramp) that the driver settling bench allows before the
# next rising edge evaluates
set_output_delay -clock clk -max 27.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# pd is asserted asynchronously and released through the two-stage synchroniser,
# and every other register holds its reset value for two edges after release, so
# pd is bounded to 10 ns at the reset pins and its hold and removal are not checked
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# assertion of pd powers the converter down, so pd's path through the reset
# pins to the outputs has no timing requirement
set_false_path -from [get_ports pd] -to [all_outputs]

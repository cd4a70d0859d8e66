current_design sequencer

# clk may be high for 45 to 55% of the period. The waveform is the 55% one, whose
# late falling edge leaves the least time to paths from the falling edge to the
# next rising one (the drivers' controls). Paths from a rising edge to the
# falling one (cmp into the decision registers) get the 45% case instead, as
# 6.25 ns of extra setup uncertainty on that edge pair.
set period 62.5
set high_max [expr {0.55 * $period}]
set high_min [expr {0.45 * $period}]
create_clock -name clk -period $period -waveform [list 0 $high_max] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_uncertainty -setup [expr {0.2 + $high_max - $high_min}] -rise_from [get_clocks clk] -fall_to [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {pd cmp}]
set_load 0.005 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 12 [current_design]

# the comparator's clock is gated from this macro's clk pin outside it, and its
# result arrives at most 20 ns after that edge at the slow corner, the bound of
# the comparator bench's decision time
set_input_delay -clock clk -max 20.0 [get_ports cmp]
set_input_delay -clock clk -min 0.5 [get_ports cmp]

# controls that change on the falling edge must reach the drivers' gate buffers
# within 4.25 ns, which leaves the DAC 23.875 ns from its control's port to the
# next rising edge at 55% high, the window of the driver settling bench
set_output_delay -clock clk -max [expr {$period - $high_max - 4.25}] [all_outputs]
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

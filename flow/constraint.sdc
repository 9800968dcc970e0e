current_design ragnegrail_ctrl

# CLOCK
# 20 MHz from the microcontroller, fed through 500 ohm with 1 ns edges like every input.
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 1.0 [all_inputs]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# SKIP
# The comparator decides on the falling clock edge. We give it 10 ns from that edge to
# settle SKIP, which leaves the logic 15 ns before the next rising edge.
set_input_delay -clock clk -clock_fall -max 10 [get_ports skip]
set_input_delay -clock clk -clock_fall -min 0 [get_ports skip]

# ASYNCHRONOUS INPUTS
# en enters the two-flop synchroniser and has no timing relation to clk. rst_n is
# released at any time too, which is safe because every register but the first
# synchroniser stage then loads its reset value. Both keep a bound on their wiring and
# buffers, and no hold check.
set_input_delay -clock clk 0 [get_ports {en rst_n}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# RUN
# The run latch of the phase that starts at the next falling edge takes run and closes
# at that edge. We leave 5 ns of the half cycle to RUN's slow input stage and that latch.
# run must not move ahead of the rising edge, which closes the other phase's latch.
set_output_delay -clock clk -clock_fall -max 5 [get_ports run]
set_output_delay -clock clk -min 0 -add_delay [get_ports run]

# BIAS_EN AND READY
set_output_delay -clock clk -max 10 [get_ports {bias_en ready}]
set_output_delay -clock clk -min 0 [get_ports {bias_en ready}]

# OUTPUT LOADS
# RUN carries the clock generator's 10 x 10 um MIM node load, about 0.2 pF.
set_load 0.25 [get_ports run]
set_load 0.05 [get_ports {bias_en ready}]

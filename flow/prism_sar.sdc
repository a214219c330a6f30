current_design prism_sar

# CLOCK
set period 41.667
set half [expr {$period / 2}]
create_clock -name clk -period $period [get_ports clk]

# Setup uncertainty covers the clock's duty-cycle error, which every half-cycle path sees.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVERS AND LOADS
set_input_transition 0.3 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp rst_n scan chsel[*]}]
set_load 0.03 [all_outputs]

# COMPARATOR DECISION
# The comparator and the analog sequencer run from the clk pin, not from this block's tree,
# so every port delay counts from the pin.
# cmp settles at most 12 ns after the rising edge, plus 2 ns for its output buffer and wire.
# Its SR latch holds through the falling edge, so it can change right after a rising edge.
set_input_delay -clock clk -max 14.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# OUTPUTS
# Each output belongs to the half cycle after the edge that launches it, so it is checked
# against the next edge of either sense. The block gets 4 ns of that half cycle, and the
# DAC drivers and settling keep 16.8 ns (bit 256's bottom plate settles in 16 ns).
set outputs [all_outputs]
set budget 4.0
set_output_delay -clock clk -max [expr {$half - $budget}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -max [expr {$half - $budget}] -add_delay $outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $outputs

# RESET
# rst_n is released asynchronously by the chip top, so removal is dropped and recovery is
# replaced by a 4 ns bound on its delay to every register. A release within 4 ns of an edge
# can still split the registers across that edge and leave the first frame irregular.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 4.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# MODE PINS
# scan and chsel are static pins of the chip, caught by a register stage on every falling
# edge. They get the reset's bound, so that the bits of a change reach that stage together.
set mode_pins [get_ports {scan chsel[*]}]
set_input_delay -clock clk 0.0 $mode_pins
set_max_delay -ignore_clock_latency 4.0 -from $mode_pins
set_false_path -hold -from $mode_pins

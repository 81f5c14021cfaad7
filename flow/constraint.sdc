set clk_period 2000.0

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# comp_clk is clk inverted and gated by eval in comparator_gate, and it clocks the
# comparator. It is a generated clock on the port, so that comp is timed from the edge
# that starts each decision, gate delay included. The port carries the clock itself and
# has no output delay, so check_setup lists it as unconstrained.
create_generated_clock -name comp_clk -source [get_ports clk] -divide_by 1 -invert [get_ports comp_clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The host launches start, pd and rst_n on the rising edge with a quarter of the period
# for its logic. pd and rst_n also release smp's falling-edge register, so they must
# arrive well within the first half cycle.
set host_inputs [get_ports {start pd rst_n}]
set_input_delay -clock clk -max [expr {0.25 * $clk_period}] $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs

# comp is valid about 200 ns (10 % of the period) after comp_clk rises at the slow
# corner, and 20 % doubles that.
set_input_delay -clock comp_clk -max [expr {0.2 * $clk_period}] [get_ports comp]
set_input_delay -clock comp_clk -min 0.0 [get_ports comp]

# The switches and the array must settle before the comparator strobes at the falling
# edge. Against that edge, 40 % of the period is kept for settling and 10 % is left to
# the logic.
set analog_outputs [get_ports {smp cm pd_a dac[*]}]
set_output_delay -clock clk -clock_fall -max [expr {0.4 * $clk_period}] $analog_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $analog_outputs

# The host samples data, valid and ready at the next rising edge and keeps half the
# period for its own logic.
set host_outputs [get_ports {data[*] valid ready}]
set_output_delay -clock clk -max [expr {0.5 * $clk_period}] $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

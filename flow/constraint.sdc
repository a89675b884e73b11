# VCO ADC logic constraints

current_design vco_adc_logic

# Clock at 20 MHz
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Drive every input from a small buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Sampler outputs
# q changes 4.9 to 16.2 ns after the clock pin on the drawn core over the
# five corners, the slowest at ss_70C_1v62 (core bench, extracted). The
# bench holds every change inside this window. A decision that resolves
# late in the sampler's evaluation phase, which ends 24 ns after the pin at
# tt_27C_1v80 and 33 ns at ss_70C_1v62, can still arrive later.
set_input_delay -clock clk -min 4 [get_ports {q[*]}]
set_input_delay -clock clk -max 20 [get_ports {q[*]}]

# Coefficients and their load strobe
# The chip's own registers drive them from the rising edge of clk, so they
# are timed as synchronous inputs. Their clock-to-q and wiring are given a
# fifth of the period, the budget of the outputs, and the hold check lets
# them change at the edge itself, because the registers' clock tree is not
# known here.
set_input_delay -clock clk -min 0 [get_ports {coef_load c0[*] c1[*] c2[*] c3[*]}]
set_input_delay -clock clk -max 10 [get_ports {coef_load c0[*] c1[*] c2[*] c3[*]}]

# Reset and test request
# Both are asynchronous to clk and enter through two-flop synchronizers, so
# they carry no input delay.

# Hold and removal against clk are false for them, because the
# synchronizers take a change at any time and the next edge resolves it.
set_false_path -hold -from [get_ports {rst_n test}]

# Bound their wiring to the synchronizers to a fifth of a clock, so that a
# pin that settles that long before an edge meets the datasheet's latencies.
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n test}]

# Bound rst_n's gates to kick and dout, and its clear of the output
# registers, to a fifth of a clock as well. The outputs' own 10 ns budget
# is taken from this bound, so it is 20 ns.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n] -to [all_outputs]

# Outputs
# dout and the word and mean outputs are captured by the chip's own logic on
# the next rising edge of clk, so a fifth of the period is left for their
# wiring and setup. kick drives the two kick gates and the wire along the
# ring, about 50 fF, and has a whole clock to act, so it gets the same budget.
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max 10 [all_outputs]
set_load 0.05 [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Sampler outputs, bounded twice
set_input_delay -clock clk -max 20 [get_ports {q[*]}]
set_input_delay -clock clk -max 12 [get_ports {q[*]}]

# Sampler outputs
set_input_delay -clock clk -min 4 [get_ports {q[*]}]
set_input_delay -clock clk -max 20 [get_ports {q[*]}]

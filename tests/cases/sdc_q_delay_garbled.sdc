# Sampler outputs, delay unreadable
set_input_delay -clock clk -max 2.0.0 [get_ports {q[*]}]

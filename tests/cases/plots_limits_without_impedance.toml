kind = "models"
kit = "sky130"

[[spec]]
name = "advance_min"
figure = "span.advance_min_steps"
min = 0.5
unit = "steps"

[[spec]]
name = "feed_impedance"
figure = "loop.zout_ohm"
unit = "ohm"

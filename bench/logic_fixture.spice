* Logic fixture
* The including deck drives reset_drive and sets vdd_level.

.include $ROOT/spice/vco_adc_logic.spice

* Digital supply
* The logic sits on the chip's digital supply, which stays at the corner's
* level when a bench moves the analog vdd.
vdigital vdd_digital 0 {vdd_level}

rreset reset_drive rst_n 200
vtest test 0 0
xlogic clk rst_n test q0 q1 q2 q3 kick dout0 dout1 dout2 vdd_digital 0 vco_adc_logic

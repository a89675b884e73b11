Whole converter on a slow input ramp
.param vdd_level={vdd}
.include $ROOT/bench/adc_fixture.spice
.include $ROOT/bench/logic_fixture.spice

* Supply, reset, and the input ramped over its span in 512 clocks, eight blocks of 64
vdd vdd 0 {vdd_level}
vreset reset_drive 0 pwl(0 0 290n 0 290.2n {vdd_level})
vsource source 0 pwl(0 1.00 1.5u 1.00 27.1u 1.30 28.1u 1.30)

.control
set wr_singlescale
set wr_vecnames
save vin vdd clk dout0 dout1 dout2

* Run on for the code latency, so the last block ends with the ramp
tran 0.5n 27.35u 1.5u
wrdata ramp.dat vin vdd clk dout0 dout1 dout2
rusage time
.endc
.end

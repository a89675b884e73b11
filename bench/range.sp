Whole converter with its input at the supply
* The logic and its reset are as in the top bench. One window of settled
* clocks follows the ring's start at vin = vdd.
* The samplers evaluate on the falling edge of their own delayed clkb, about
* 1.5 ns after the core's clk pin, so the sampling instants are taken there.
.param vdd_level={vdd}
.param clocks=20 settle=0.8u
.param run_to={settle + clocks*50n}
.csparam run_to={run_to} saved_from={settle - 0.1u}
.include $ROOT/bench/adc_fixture.spice
.include $ROOT/bench/logic_fixture.spice

* Supply, reset, and the input at the supply
vdd vdd 0 {vdd_level}
vreset reset_drive 0 pwl(0 0 290n 0 290.2n {vdd_level})
vsource source 0 {vdd_level}

* Mark the settled clocks
vwindow window 0 pwl(0 0 {settle} 0 {settle + 1n} 1 {run_to} 1)
rwindow window 0 1meg

.control
set wr_singlescale
set wr_vecnames
save vin vring vdd kick xadc.xcore.xs0_clkb p1 n1 p2 n2 p3 n3 p4 n4 dout0 dout1 dout2 window

* Keep the top bench's 0.2 ns maximum step, which places the samplers' decisions
tran 0.2n $&run_to $&saved_from
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
let window = v(window) * v(vdd)
let clk = v(vdd) - v(xadc.xcore.xs0_clkb)
wrdata range.dat vin vring vdd clk kick d1 d2 d3 d4 dout0 dout1 dout2 window
rusage time
.endc
.end

Whole converter at three DC inputs
* The logic runs in Icarus through d_cosim, which cannot restart within one
* ngspice run, so the three inputs follow each other in one transient.
* window is high over the settled clocks kept at each input.
* The samplers evaluate on the falling edge of their own delayed clkb, about
* 1.5 ns after the core's clk pin, so the sampling instants are taken there.
.param vdd_level={vdd}
.param clocks=20 first_open=0.8u settle=0.5u
.param held={clocks*50n}
.param second_step={first_open + held} second_open={second_step + settle}
.param third_step={second_open + held} third_open={third_step + settle}
.param run_to={third_open + held}
.csparam run_to={run_to} saved_from={first_open - 0.1u}
.include $ROOT/bench/adc_fixture.spice
.include $ROOT/bench/logic_fixture.spice

* Supply, reset, and the input in three steps
vdd vdd 0 {vdd_level}
vreset reset_drive 0 pwl(0 0 290n 0 290.2n {vdd_level})
vsource source 0 pwl(0 1.00 {second_step} 1.00 {second_step + 10n} 1.15
+ {third_step} 1.15 {third_step + 10n} 1.30)

* Mark the settled clocks
vwindow window 0 pwl(0 0 {first_open} 0 {first_open + 1n} 1 {second_step} 1 {second_step + 1n} 0
+ {second_open} 0 {second_open + 1n} 1 {third_step} 1 {third_step + 1n} 0
+ {third_open} 0 {third_open + 1n} 1 {run_to} 1)
rwindow window 0 1meg

.control
set wr_singlescale
set wr_vecnames
save vin vdd xadc.xcore.xs0_clkb p1 n1 p2 n2 p3 n3 p4 n4 dout0 dout1 dout2 window

* Keep the maximum step at 0.2 ns, because a coarser step misplaces the samplers'
* decisions (at 1 ns the bench counted four false slips at ff_0C_1v98).
tran 0.2n $&run_to $&saved_from
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
let window = v(window) * v(vdd)
let clk = v(vdd) - v(xadc.xcore.xs0_clkb)
wrdata top_00.dat vin vdd clk d1 d2 d3 d4 dout0 dout1 dout2 window
rusage time
.endc
.end

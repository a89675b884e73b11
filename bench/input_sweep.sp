Whole converter with the input stepped from the supply down to 0 V
* The input starts at vdd and then steps down a 50 mV grid, one level a
* microsecond, to 0 V. The logic runs in Icarus, so the watchdog's kicks reach
* the ring as they would on the chip.
.param vdd_level={vdd}
.param level_step=0.05 dwell=1u first_end=1.5u
.param grid_levels={floor(vdd_level / level_step - 1e-6) + 1}
.param grid_top={level_step * (grid_levels - 1)}
.param run_to={first_end + grid_levels * dwell}
.csparam run_to={run_to}
.include $ROOT/bench/adc_fixture.spice
.include $ROOT/bench/logic_fixture.spice

* Supply and reset
vdd vdd 0 {vdd_level}
vreset reset_drive 0 pwl(0 0 290n 0 290.2n {vdd_level})

* Step the input down the grid
bsource source 0 v = time < {first_end} ? {vdd_level} : max({grid_top} - {level_step} * floor((time - {first_end}) / {dwell}), 0)

.control
set wr_singlescale
set wr_vecnames
save source vring vdd xadc.xcore.xs0_clkb p1 n1 p2 n2 p3 n3 p4 n4 dout0 dout1 dout2 kick
tran 0.5n $&run_to
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
let clk = v(vdd) - v(xadc.xcore.xs0_clkb)
wrdata input_sweep.dat source vring vdd clk d1 d2 d3 d4 dout0 dout1 dout2 kick
rusage time
.endc
.end

Sampler threshold and chatter band
* One sampler behind its own clock branch inverter, as in the core, takes a
* differential ramp up and back down about the ring's crossing level.
.include $ROOT/build/netlist/sampler.spice
.param vcm=0.12 span=3m step=0.1m start=0.2u reltol=1e-5
.csparam stop={start + 4 * span / step * 50n + 0.1u}
.csparam relative_tolerance={reltol}

* Supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias nbias pbias tail_bias vdd 0 bias_mirror

* Inverted clock from the tree into the branch inverter
vclock clock_drive 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
vinverse clock_inverse 0 pulse({vdd} 0 10n 0.3n 0.3n 24.7n 50n)
rtree clock_inverse clkc 100
xbranchp clk clkc vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
xbranchn clk clkc 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

* Ramp the input
vcm cm 0 {vcm}
vdiff dp cm pwl(0 {-span / 2} {start} {-span / 2} {start + 2 * span / step * 50n} {span / 2}
+ {start + 4 * span / step * 50n} {-span / 2})
edn dn cm dp cm -1

* Sampler with a logic input on q
xdut dp dn clk tail_bias q vdd 0 sampler
xloadp qload q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
xloadn qload q 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

.control
set wr_singlescale
set wr_vecnames
save clock_drive dp dn q
* Tighten the tolerance, because the latch starts to regenerate from
* differences of microvolts, which the default of 1e-3 leaves to the
* integration error and which then decide small inputs either way.
option reltol=$&relative_tolerance
tran 0.1n $&stop 0 0.5n
let differential = v(dp) - v(dn)
wrdata band.dat clock_drive differential q
rusage time
.endc
.end

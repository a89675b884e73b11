Sampler hold and clock-to-q delay
* The drawn core is extracted flat and holds no sampler to test alone, so
* this bench includes the sampler's schematic.
.include $ROOT/build/netlist/sampler.spice
.param vcm=0.12 small=5m large=0.4

* Power the sampler apart from the bench
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}

* Bias the tail from a diode
ibias pbias 0 10u
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* Drive a 20 MHz clock through a source resistance
vclk clksrc 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclk clksrc clk 100

* Alternate the input sign, small for four clocks and then large
* The ring stages cross near 0.1 V, so the inputs sit there.
vcm cm 0 {vcm}
vdiff dp cm pwl(0 {small/2} 35n {small/2} 36n {-small/2} 85n {-small/2} 86n {small/2} 135n {small/2}
+ 136n {-small/2} 185n {-small/2} 186n {large/2} 235n {large/2} 236n {-large/2} 285n {-large/2}
+ 286n {large/2} 335n {large/2} 336n {-large/2})
edn dn cm dp cm -1
rinp dp inp 1k
rinn dn inn 1k

* Place the sampler and load q with a logic input
xdut inp inn clk pbias q vdds 0 sampler
xlp qload q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
xln qload q 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

.save v(clk) v(q) i(vdds) v(vdd)

.control
set num_threads=1
tran 20p 372n

* Find the clock edges at the sampler pin
let vmid = v(vdd)[0] / 2
let vhigh = 0.9 * v(vdd)[0]
let vlow = 0.1 * v(vdd)[0]
meas tran te2 when v(clk)=$&vmid rise=2
meas tran te3 when v(clk)=$&vmid rise=3
meas tran te4 when v(clk)=$&vmid rise=4
meas tran te5 when v(clk)=$&vmid rise=5
meas tran te6 when v(clk)=$&vmid rise=6
meas tran te7 when v(clk)=$&vmid rise=7
meas tran te8 when v(clk)=$&vmid rise=8

* Check that q holds from 5 ns after each edge to 1 ns after the next
let ws2 = te2 + 5n
let we2 = te3 + 1n
let ws3 = te3 + 5n
let we3 = te4 + 1n
let ws4 = te4 + 5n
let we4 = te5 + 1n
let ws5 = te5 + 5n
let we5 = te6 + 1n
let ws6 = te6 + 5n
let we6 = te7 + 1n
let ws7 = te7 + 5n
let we7 = te8 + 1n
meas tran qmax2 max v(q) from=$&ws2 to=$&we2
meas tran qmin3 min v(q) from=$&ws3 to=$&we3
meas tran qmax4 max v(q) from=$&ws4 to=$&we4
meas tran qmin5 min v(q) from=$&ws5 to=$&we5
meas tran qmax6 max v(q) from=$&ws6 to=$&we6
meas tran qmin7 min v(q) from=$&ws7 to=$&we7
let held = (qmax2 lt vlow) * (qmin3 gt vhigh) * (qmax4 lt vlow) * (qmin5 gt vhigh) * (qmax6 lt vlow) * (qmin7 gt vhigh)

* Time q after each edge
meas tran tq2 when v(q)=$&vmid cross=1 td=$&te2
meas tran tq3 when v(q)=$&vmid cross=1 td=$&te3
meas tran tq4 when v(q)=$&vmid cross=1 td=$&te4
meas tran tq5 when v(q)=$&vmid cross=1 td=$&te5
meas tran tq6 when v(q)=$&vmid cross=1 td=$&te6
meas tran tq7 when v(q)=$&vmid cross=1 td=$&te7
meas tran tq8 when v(q)=$&vmid cross=1 td=$&te8
let small_delay = vector(3)
let small_delay[0] = tq2 - te2
let small_delay[1] = tq3 - te3
let small_delay[2] = tq4 - te4
let large_delay = vector(4)
let large_delay[0] = tq5 - te5
let large_delay[1] = tq6 - te6
let large_delay[2] = tq7 - te7
let large_delay[3] = tq8 - te8
let tcq_small_ns = maximum(small_delay) * 1e9
let tcq_large_ns = minimum(large_delay) * 1e9

* Average the sampler current over six clocks
meas tran isamp avg i(vdds) from=$&te2 to=$&te8
let isamp_ua = -isamp * 1e6

* Report the figures
echo "hold_ok = $&held"
echo "tcq_max_ns = $&tcq_small_ns"
echo "tcq_min_ns = $&tcq_large_ns"
echo "sampler_ua = $&isamp_ua"
rusage time
.endc
.end

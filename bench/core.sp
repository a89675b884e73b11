Phase advance of the drawn core on a driven ring supply
.include $ROOT/build/netlist/bias_mirror.spice
.include $ROOT/spice/ring.spice
.include $ROOT/spice/vco_core.spice
.include $ROOT/bench/q_load.spice
.param vlevel=1.0

* Supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias nbias pbias tail_bias vdd 0 bias_mirror

* Drive the ring supply through about the feed's output impedance
vring ring_drive 0 {vlevel}
rring ring_drive ring 5

* Clock and kick through their drivers
vclock clock_drive 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclock clock_drive clk 50
vkick kick_drive 0 pwl(0 0 5n 0 5.3n {vdd} 100n {vdd} 100.3n 0)
rkick kick_drive kick 200
xcore clk kick tail_bias q0 q1 q2 q3 p1 n1 p2 n2 p3 n3 p4 n4 ring vdd 0 vco_core

* Load q with the logic inputs
xload q0 q1 q2 q3 vdd 0 q_load

.save v(p1) v(n1) v(clk) v(q0) v(q1) v(q2) v(q3)

.control
set failed = 0
set wr_singlescale
set wr_vecnames
let index = 0

foreach level 1.00 1.30
  alterparam vlevel = $level
  reset

* Time six ring periods after the start-up
  tran 0.2n 3.5u 1u

* Keep the clock pin and q for their timing
  wrdata core_{$&index}.dat clk q0 q1 q2 q3
  let index = index + 1

  let d1 = v(p1) - v(n1)
  let first = -1
  let last = -1
  meas tran first when d1=0 rise=1
  meas tran last when d1=0 rise=7
  if first < 0 | last < 0
    set failed = 1
    echo "ring at $level V did not run six periods"
    continue
  end

* Report the advance in eighths of a cycle per 50 ns clock
  let ring_mhz = 6 / ( last - first ) / 1e6
  let advance = 8 * ring_mhz / 20
  echo "ring_mhz_$level = $&ring_mhz"
  echo "advance_steps = $&advance"
end

if $failed = 1
  echo "core bench failed"
end
rusage time
.endc
.end
